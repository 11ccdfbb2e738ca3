BAOS probe: test-mode DC transfer through the sinc2 word

* ============================================================================
* probe.sp: test-mode DC transfer through the sinc2 word
* ============================================================================

.include ../cells/frontend.sp
.include rig.sp
.include pins.sp

* hand-run defaults; the corner and the row set their own
.param vdd=1.8 vddd=1.8 xin=0.6
.param clock_pulses=158
.param cselt1=1 cselt0=0

.include supplies.sp

* ----------------------------------------------------------------------------
* Input x = xin Vref, mode pins
* ----------------------------------------------------------------------------

vinp inps 0 {vdd/2+0.4*xin}
rinp inps vinp 100
vinn inns 0 {vdd/2-0.4*xin}
rinn inns vinn 100
vrst rsts 0 pwl(0 0 150n 0 150.2n {vddd})
rrst rsts rst_n 100
* Test mode is asked for once the supplies and the CMFB have settled, which
* takes about 15 cycles at slow.
vten tens 0 pwl(0 0 1430n 0 1430.2n {vddd})
rten tens test_en 100
vcs1 csel1 0 {cselt1*vddd}
vcs0 csel0 0 {cselt0*vddd}

xdut vdda vddd 0 vinp vinn vcm refp refn ibias1 ibias2 clk rst_n test_en
+ csel1 csel0 resp resn d1h d1l d2h d2l d3h d3l bit test_on frontend

* ----------------------------------------------------------------------------
* Decimator on BIT, in co-simulation
* ----------------------------------------------------------------------------

* The front end's clock stops one cycle after the frame, since nothing of
* the front end is read later. The decimator's clock runs on from a source
* of its own, the same waveform, to shift the word out.
vdclk dclks 0 pulse(0 {vddd} 0 0.2n 0.2n 49.8n 100n)
rdclk dclks dclk_pin 100
cdclk dclk_pin 0 10f

* One threshold at mid-rail: a band between in_low and in_high lets each
* edge pass through an unknown level, which the RTL sees as a second edge.
adigin [dclk_pin rst_n test_on bit] [d_clk d_rst d_test d_bit] bridge_in
.model bridge_in adc_bridge(in_low={vddd/2} in_high={vddd/2})
adecim [d_clk d_rst d_test d_bit] [d_out] decimator
.model decimator d_cosim(simulation="ivlng" sim_args=["decimator.vvp"])
adigout [d_out] [test_out] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vddd})
rtest test_out 0 1meg

* ----------------------------------------------------------------------------
* Run: 2 synchroniser cycles, 12 settling bits, a 128-bit frame and its
* 15-bit serial word, 172 cycles of the decimator's clock
* ----------------------------------------------------------------------------

.tran 0.1n 17.2u 0 10n

.control
* Any XSPICE device lowers the truncation tolerance of the whole circuit
* from 7 to 1, a finer time step than every other bench takes. The
* decimator's events set their own breakpoints, so trtol stays at 7.
set xtrtol=7
save v(clk) v(dclk_pin) v(bit) v(test_on) v(test_out) v(refp) v(refn) v(vcm) v(xdut.r1p) v(xdut.r1n) v(resp) v(resn) v(xdut.xs2.ftp)
+ v(xdut.top2) v(xdut.xs2.vcmi) v(xdut.cft1) v(xdut.xs1.vcmi)
+ v(xdut.xs1.xsw.xcfop.gate) v(xdut.xs1.xsw.dpab) v(xdut.dna1)
+ v(xdut.xs2.xsw.dpab) v(xdut.dna2)
run

* Gate drive of each switch that ends phase 2, at the device: gate less
* the level it passes for an NMOS, REFP less the gate for the DAC PMOS. A
* DAC line is the larger of its two devices' drives (max() in a let is the
* largest value of a vector, so the elementwise form is written out).
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let bit = v(bit)
let test_on = v(test_on)
let top2 = v(xdut.top2) - v(xdut.xs2.vcmi)
let cft1 = v(xdut.cft1) - v(xdut.xs1.vcmi)
let cfo1 = v(xdut.xs1.xsw.xcfop.gate) - v(xdut.r1p)
let n1 = v(xdut.dna1) - v(refn)
let p1 = v(refp) - v(xdut.xs1.xsw.dpab)
let dac1 = (n1 + p1 + abs(n1 - p1))/2
let n2 = v(xdut.dna2) - v(refn)
let p2 = v(refp) - v(xdut.xs2.xsw.dpab)
let dac2 = (n2 + p2 + abs(n2 - p2))/2
let cm1 = (v(xdut.r1p) + v(xdut.r1n))/2 - v(vcm)
let cm2 = (v(resp) + v(resn))/2 - v(vcm)
let dclk = v(dclk_pin)
let test_out = v(test_out)
let ftp2 = v(xdut.xs2.ftp)
wrdata probe.txt clk dclk bit test_on test_out top2 cft1 cfo1 dac1 dac2 cm1 cm2 ftp2
.endc

.end

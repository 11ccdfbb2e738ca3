BAOS probe: test-mode DC transfer through the sinc2 word

* ============================================================================
* probe.sp: test-mode DC transfer through the sinc2 word
* ============================================================================

.include ../cells/frontend.sp
.include rig.sp
.include pins.sp

* hand-run defaults; the corner and the row set their own
.param vdd=1.8 vddd=1.8 xin=0.6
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
* Run: 2 synchroniser cycles, 12 settling bits and a 128-bit frame
* ----------------------------------------------------------------------------

.tran 0.1n 15.6u 0 10n

* Floating Cf plates of stage 2 while it samples
.meas tran cf2_top_min min v(xdut.xs2.ftp) from=1.7u to=15.6u
.meas tran cf2_top_max max v(xdut.xs2.ftp) from=1.7u to=15.6u

.control
save v(clk) v(bit) v(test_on) v(xdut.top2) v(xdut.cft1) v(xdut.cfo1)
+ v(xdut.dpa1) v(xdut.dna1) v(xdut.dpa2) v(xdut.dna2) v(xdut.xs2.ftp)
run
set wr_singlescale
set wr_vecnames
let clk = v(clk)
let bit = v(bit)
let test_on = v(test_on)
let top2 = v(xdut.top2)
let cft1 = v(xdut.cft1)
let cfo1 = v(xdut.cfo1)
let dac1 = v(xdut.dpa1) + v(xdut.dna1)
let dac2 = v(xdut.dpa2) + v(xdut.dna2)
wrdata probe.txt clk bit test_on top2 cft1 cfo1 dac1 dac2
.endc

.end

BAOS decode: stage-1 DAC lines against the decisions in pipeline mode

* ============================================================================
* decode.sp: stage-1 DAC decode of clkgen in pipeline mode
* ============================================================================

.include ../cells/clkgen.sp

* hand-run defaults; the corner sets its own
.param vdd=1.8 vddd=1.8

* ----------------------------------------------------------------------------
* Supply, clock, reset and mode
* ----------------------------------------------------------------------------

.param ramp=50n
vddd vddds 0 pwl(0 0 {ramp} {vddd})
rvddd vddds vddd 0.5
cvddd vddd 0 2n

vclk clks 0 pulse(0 {vddd} 0 0.2n 0.2n 49.8n 100n)
rclk clks clk 100
vrst rsts 0 pwl(0 0 150n 0 150.2n {vddd})
rrst rsts rst_n 100
vten tens 0 0
rten tens test_en 100

* ----------------------------------------------------------------------------
* Stage-1 decisions +1, 0, -1, 0, +1, -1 in cycles 3 to 8
* ----------------------------------------------------------------------------

* The comparators hold their decision through phase 2; here each one
* changes 5 ns into phase 1, while the DAC lines are idle.
vd1h d1hs 0 pwl(0 0 305n 0 305.2n {vddd} 405n {vddd} 405.2n 0 705n 0 705.2n {vddd} 805n {vddd} 805.2n 0)
rd1h d1hs d1h 100
vd1l d1ls 0 pwl(0 0 305n 0 305.2n {vddd} 505n {vddd} 505.2n 0 605n 0 605.2n {vddd} 805n {vddd} 805.2n 0)
rd1l d1ls d1l 100

xclk vddd 0 clk rst_n test_en d1h d1l 0 0 0
+ top1 cft1 cfi1 cfo1 ina1 inb1 dpa1 dpb1 dpc1 dna1 dnb1 dnc1 cma1
+ top2 cft2 cfi2 cfo2 in2 dpa2 dpc2 dpd2 dna2 dnc2 dnd2 cma2
+ trk1 ck1 trk2 ck2 trk3 ck3 thz3 bit test_on clkgen

* switch gates and their wiring on the DAC lines (C and D share a line)
cdpa1 dpa1 0 100f
cdpb1 dpb1 0 100f
cdpc1 dpc1 0 200f
cdna1 dna1 0 100f
cdnb1 dnb1 0 100f
cdnc1 dnc1 0 200f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.tran 0.1n 900n 0 10n

.control
save v(d1h) v(d1l) v(dpa1) v(dpb1) v(dpc1) v(dna1) v(dnb1) v(dnc1)
run
set wr_singlescale
set wr_vecnames
let d1h = v(d1h)
let d1l = v(d1l)
let dpa1 = v(dpa1)
let dpb1 = v(dpb1)
let dpc1 = v(dpc1)
let dna1 = v(dna1)
let dnb1 = v(dnb1)
let dnc1 = v(dnc1)
wrdata decode.txt d1h d1l dpa1 dpb1 dpc1 dna1 dnb1 dnc1
quit
.endc

.end

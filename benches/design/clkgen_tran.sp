clkgen testbench: phases, mode gating and DAC decode
* ============================================================================
* clkgen_tran.sp: clkgen timing, modes and decode in one transient
* ============================================================================

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/clkgen.sp
.temp 27
.param vdd=1.8

* ----------------------------------------------------------------------------
* Supply and inputs
* ----------------------------------------------------------------------------

vddd VDDD VSS {vdd}
vss  VSS  0   0

* clock, rising edges at 50 ns + k * 100 ns
vclk clk_src VSS pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)
rclk clk_src CLK 100

* Reset is asserted at power-up with TEST_EN already high, released at 130 ns
* and asserted again at 955 ns, just after the second clear cycle.
vrst rst_src VSS pwl(0 0 130n 0 130.2n {vdd} 955n {vdd} 955.2n 0)
rrst rst_src RST_N 1k

* test mode requested, dropped at 480 ns and requested again at 680 ns
vten ten_src VSS pwl(0 {vdd} 480n {vdd} 480.2n 0 680n 0 680.2n {vdd})
rten ten_src TEST_EN 1k

* sub-ADC and quantizer bits, 2.5 ns after the CLK edge that ends their phase
vd1h d1h_src VSS pwl(0 {0} 302.5n {0} 302.7n {vdd} 502.5n {vdd} 502.7n {0} 802.5n {0} 802.7n {vdd} 1002.5n {vdd} 1002.7n {0})
vd1l d1l_src VSS pwl(0 {0} 202.5n {0} 202.7n {vdd} 302.5n {vdd} 302.7n {0} 402.5n {0} 402.7n {vdd} 602.5n {vdd} 602.7n {0} 802.5n {0} 802.7n {vdd})
vd2h d2h_src VSS pwl(0 {vdd} 153n {vdd} 153.2n {0} 353n {0} 353.2n {vdd} 453n {vdd} 453.2n {0} 553n {0} 553.2n {vdd} 753n {vdd} 753.2n {0})
vd2l d2l_src VSS pwl(0 {vdd} 253n {vdd} 253.2n {0} 353n {0} 353.2n {vdd} 553n {vdd} 553.2n {0} 653n {0} 653.2n {vdd} 753n {vdd} 753.2n {0} 953n {0} 953.2n {vdd})
vq3  q3_src VSS pwl(0 {0} 202.5n {0} 202.7n {vdd} 402.5n {vdd} 402.7n {0} 502.5n {0} 502.7n {vdd} 602.5n {vdd} 602.7n {0} 702.5n {0} 702.7n {vdd} 902.5n {vdd} 902.7n {0})
rd1h d1h_src D1H 1k
rd1l d1l_src D1L 1k
rd2h d2h_src D2H 1k
rd2l d2l_src D2L 1k
rq3  q3_src  Q3  1k

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------

xclk VDDD VSS CLK RST_N TEST_EN D1H D1L D2H D2L Q3
+ TOP1 CFT1 CFI1 CFO1 INA1 INB1 DPA1 DPB1 DPC1 DNA1 DNB1 DNC1 CMA1
+ TOP2 CFT2 CFI2 CFO2 IN2 DPA2 DPC2 DPD2 DNA2 DNC2 DND2 CMA2
+ TRK1 CK1 TRK2 CK2 TRK3 CK3 THZ3 BIT TEST_ON
+ clkgen

* Gate charge of each load from a 0 to VDDD step at typical, plus 20 fF of
* wire: bootstrapped switch 4.9 fF, TOP or CFT device 4.2 fF,
* DAC control 4.4 fF, CMFB switch 0.4 fF, comparator TRK 3.3 fF, CK 1.5 fF
* and THZ 6.1 fF.
cltop1    TOP1    VSS 30f
clcft1    CFT1    VSS 28f
clcfi1    CFI1    VSS 30f
clcfo1    CFO1    VSS 30f
clina1    INA1    VSS 31f
clinb1    INB1    VSS 49f
cldpa1    DPA1    VSS 24f
cldpb1    DPB1    VSS 24f
cldpc1    DPC1    VSS 29f
cldna1    DNA1    VSS 24f
cldnb1    DNB1    VSS 24f
cldnc1    DNC1    VSS 29f
clcma1    CMA1    VSS 22f
cltop2    TOP2    VSS 30f
clcft2    CFT2    VSS 28f
clcfi2    CFI2    VSS 30f
clcfo2    CFO2    VSS 30f
clin2     IN2     VSS 61f
cldpa2    DPA2    VSS 29f
cldpc2    DPC2    VSS 24f
cldpd2    DPD2    VSS 24f
cldna2    DNA2    VSS 29f
cldnc2    DNC2    VSS 24f
cldnd2    DND2    VSS 24f
clcma2    CMA2    VSS 22f
cltrk1    TRK1    VSS 27f
clck1     CK1     VSS 23f
cltrk2    TRK2    VSS 27f
clck2     CK2     VSS 23f
cltrk3    TRK3    VSS 27f
clck3     CK3     VSS 23f
clthz3    THZ3    VSS 26f
clbit     BIT     VSS 22f
clteston  TEST_ON VSS 22f

* ----------------------------------------------------------------------------
* Run and timing
* ----------------------------------------------------------------------------

.control
set num_threads=1
save v(top1) v(cft1) v(cfi1) v(cfo1) v(ina1) v(inb1) v(dpa1) v(dpb1) v(dpc1) v(dna1) v(dnb1) v(dnc1) v(cma1)
save v(top2) v(cft2) v(cfi2) v(cfo2) v(in2) v(dpa2) v(dpc2) v(dpd2) v(dna2) v(dnc2) v(dnd2) v(cma2)
save v(trk1) v(ck1) v(trk2) v(ck2) v(trk3) v(ck3) v(thz3) v(bit) v(test_on)
save v(xclk.clr) v(xclk.y) v(vddd) i(vddd)
tran 0.2n 1000n

meas tran vsup find v(vddd) at=10n
let vlo  = 0.1*vsup
let vmid = 0.5*vsup
let vhi  = 0.9*vsup

* non-overlap in pipeline mode at 700 and 750 ns, from 10 % fall to 10 % rise
let last = 0
foreach s ina1 cfo2 cma2 dpa2
  meas tran tx when v($s)=$&vlo fall=1 td=690n
  let last = last + (tx - last)*(tx gt last)
end
let first = 1
foreach s top2 trk2
  meas tran tx when v($s)=$&vlo rise=1 td=690n
  let first = first + (tx - first)*(tx lt first)
end
let gap12_pipe = first - last
let last = 0
foreach s in2 cfo1 cma1 dna1
  meas tran tx when v($s)=$&vlo fall=1 td=740n
  let last = last + (tx - last)*(tx gt last)
end
let first = 1
foreach s top1 trk1 trk3
  meas tran tx when v($s)=$&vlo rise=1 td=740n
  let first = first + (tx - first)*(tx lt first)
end
let gap21_pipe = first - last

* non-overlap in test mode at 400 and 450 ns, middle phases included
let last = 0
foreach s ina1 cfo2 cft2 dpc2
  meas tran tx when v($s)=$&vlo fall=1 td=390n
  let last = last + (tx - last)*(tx gt last)
end
let first = 1
foreach s top2 cft1
  meas tran tx when v($s)=$&vlo rise=1 td=390n
  let first = first + (tx - first)*(tx lt first)
end
let gap12_test = first - last
let last = 0
foreach s in2 cfo1 cft1 dpa1
  meas tran tx when v($s)=$&vlo fall=1 td=440n
  let last = last + (tx - last)*(tx gt last)
end
let first = 1
foreach s top1 trk3 cft2
  meas tran tx when v($s)=$&vlo rise=1 td=440n
  let first = first + (tx - first)*(tx lt first)
end
let gap21_test = first - last

* early, middle and main edges in test mode, at 50 %
meas tran e1f when v(trk3)=$&vmid fall=1 td=390n
meas tran c1f when v(cft2)=$&vmid fall=1 td=390n
meas tran m1f when v(cfo2)=$&vmid fall=1 td=390n
meas tran d1f when v(dpc2)=$&vmid fall=1 td=390n
meas tran e2r when v(top2)=$&vmid rise=1 td=390n
meas tran c2r when v(cft1)=$&vmid rise=1 td=390n
meas tran m2r when v(cfo1)=$&vmid rise=1 td=390n
meas tran e2f when v(top2)=$&vmid fall=1 td=440n
meas tran c2f when v(cft1)=$&vmid fall=1 td=440n
meas tran m2f when v(cfo1)=$&vmid fall=1 td=440n
meas tran a2f when v(dpa1)=$&vmid fall=1 td=440n
meas tran e1r when v(trk3)=$&vmid rise=1 td=440n
meas tran c1r when v(cft2)=$&vmid rise=1 td=440n
meas tran m1r when v(cfo2)=$&vmid rise=1 td=440n
let end1_early_mid  = c1f - e1f
let end1_mid_main   = m1f - c1f
let end1_mid_dac    = d1f - c1f
let rise1_early_mid = c1r - e1r
let rise1_mid_main  = m1r - c1r
let end2_early_mid  = c2f - e2f
let end2_mid_main   = m2f - c2f
let end2_mid_dac    = a2f - c2f
let rise2_early_mid = c2r - e2r
let rise2_mid_main  = m2r - c2r

* comparator clocks, CK low at 10 % before TRK leaves 10 %, pipeline cycle
* at 650 ns for stages 1 and 2 and test cycle at 450 ns for stage 3
meas tran ckf when v(ck1)=$&vlo fall=1 td=740n
meas tran tkr when v(trk1)=$&vlo rise=1 td=740n
meas tran tkf when v(trk1)=$&vlo fall=1 td=790n
meas tran ckr when v(ck1)=$&vlo rise=1 td=790n
let ck1_fall_to_trk = tkr - ckf
let trk1_fall_to_ck = ckr - tkf
meas tran ckf when v(ck2)=$&vlo fall=1 td=690n
meas tran tkr when v(trk2)=$&vlo rise=1 td=690n
meas tran tkf when v(trk2)=$&vlo fall=1 td=740n
meas tran ckr when v(ck2)=$&vlo rise=1 td=740n
let ck2_fall_to_trk = tkr - ckf
let trk2_fall_to_ck = ckr - tkf
meas tran ckf when v(ck3)=$&vlo fall=1 td=440n
meas tran tkr when v(trk3)=$&vlo rise=1 td=440n
meas tran tkf when v(trk3)=$&vlo fall=1 td=490n
meas tran ckr when v(ck3)=$&vlo rise=1 td=490n
let ck3_fall_to_trk = tkr - ckf
let trk3_fall_to_ck = ckr - tkf

* y register against the phase-2 switches and P1D, y rising at 550 ns
let last = 0
foreach s in2 cfo1 cft1 dna1 cma1
  meas tran tx when v($s)=$&vlo fall=1 td=540n
  let last = last + (tx - last)*(tx gt last)
end
meas tran ty when v(bit)=$&vmid rise=1 td=540n
meas tran tyq when v(xclk.y)=$&vmid rise=1 td=540n
meas tran tdc when v(dpc2)=$&vmid rise=1 td=540n
meas tran tda when v(dpa2)=$&vmid rise=1 td=540n
let y_after_ph2      = ty - last
let p1d_after_bit_r  = tdc - ty
let p1d_after_y_r    = tdc - tyq
let dpa2_after_y_r   = tda - tyq

* the same with y falling at 450 ns
meas tran ty when v(bit)=$&vmid fall=1 td=440n
meas tran tyq when v(xclk.y)=$&vmid fall=1 td=440n
meas tran tdc when v(dpc2)=$&vmid rise=1 td=440n
let p1d_after_bit_f  = tdc - ty
let p1d_after_y_f    = tdc - tyq

* Output edges, 10 to 90 %, each from a cycle in which the output toggles.
* A failed measure leaves 1 s behind, which shows up in edge_max.
let edge_max = 0
foreach s top1 cfi1 cfo1 ina1 inb1 dna1 dnb1 dnc1 cma1 top2 cfi2 cfo2 in2 dpa2 dpc2 dpd2 cma2 trk1 ck1 trk2 ck2 trk3 ck3 thz3 test_on
  let tr = 1
  let tf = 1
  meas tran tr trig v($s) val=$&vlo rise=1 td=640n targ v($s) val=$&vhi rise=1 td=640n
  meas tran tf trig v($s) val=$&vhi fall=1 td=640n targ v($s) val=$&vlo fall=1 td=640n
  let edge_max = edge_max + (tr - edge_max)*(tr gt edge_max)
  let edge_max = edge_max + (tf - edge_max)*(tf gt edge_max)
end
foreach s cft1 cft2 bit
  let tr = 1
  let tf = 1
  meas tran tr trig v($s) val=$&vlo rise=1 td=440n targ v($s) val=$&vhi rise=1 td=440n
  meas tran tf trig v($s) val=$&vhi fall=1 td=440n targ v($s) val=$&vlo fall=1 td=440n
  let edge_max = edge_max + (tr - edge_max)*(tr gt edge_max)
  let edge_max = edge_max + (tf - edge_max)*(tf gt edge_max)
end
foreach s dna2 dnc2 dnd2
  let tr = 1
  let tf = 1
  meas tran tr trig v($s) val=$&vlo rise=1 td=740n targ v($s) val=$&vhi rise=1 td=740n
  meas tran tf trig v($s) val=$&vhi fall=1 td=740n targ v($s) val=$&vlo fall=1 td=740n
  let edge_max = edge_max + (tr - edge_max)*(tr gt edge_max)
  let edge_max = edge_max + (tf - edge_max)*(tf gt edge_max)
end
foreach s dpa1 dpb1 dpc1
  let tr = 1
  let tf = 1
  meas tran tr trig v($s) val=$&vlo rise=1 td=790n targ v($s) val=$&vhi rise=1 td=790n
  meas tran tf trig v($s) val=$&vhi fall=1 td=790n targ v($s) val=$&vlo fall=1 td=790n
  let edge_max = edge_max + (tr - edge_max)*(tr gt edge_max)
  let edge_max = edge_max + (tf - edge_max)*(tf gt edge_max)
end

* TEST_ON from the second rising CLK edge, CLR over one cycle
meas tran tx when v(test_on)=$&vmid rise=1 td=140n
let test_on_after_reset = tx - 250n
meas tran tx when v(test_on)=$&vmid fall=1 td=490n
let test_off_delay = tx - 650n
meas tran tx when v(test_on)=$&vmid rise=1 td=690n
let test_on_delay = tx - 850n
meas tran tcr when v(xclk.clr)=$&vmid rise=1 td=140n
meas tran tcf when v(xclk.clr)=$&vmid fall=1 td=140n
let clr_length = tcf - tcr
meas tran tcr when v(xclk.clr)=$&vmid rise=1 td=690n
meas tran tcf when v(xclk.clr)=$&vmid fall=1 td=690n
let clr_length_2 = tcf - tcr

* supply current over pipeline and test cycles
meas tran ipipe avg i(vddd) from=650n to=850n
meas tran itest avg i(vddd) from=350n to=650n
let idd_pipe_ua = -1e6*ipipe
let idd_test_ua = -1e6*itest

echo
echo "clkgen timing in ns, current in uA"
print gap12_pipe*1e9 gap21_pipe*1e9 gap12_test*1e9 gap21_test*1e9
print end1_early_mid*1e9 end1_mid_main*1e9 end1_mid_dac*1e9
print rise1_early_mid*1e9 rise1_mid_main*1e9
print end2_early_mid*1e9 end2_mid_main*1e9 end2_mid_dac*1e9
print rise2_early_mid*1e9 rise2_mid_main*1e9
print ck1_fall_to_trk*1e9 trk1_fall_to_ck*1e9 ck2_fall_to_trk*1e9 trk2_fall_to_ck*1e9
print ck3_fall_to_trk*1e9 trk3_fall_to_ck*1e9
print y_after_ph2*1e9 p1d_after_bit_r*1e9 p1d_after_y_r*1e9 dpa2_after_y_r*1e9
print p1d_after_bit_f*1e9 p1d_after_y_f*1e9
print edge_max*1e9
print test_on_after_reset*1e9 test_off_delay*1e9 test_on_delay*1e9
print clr_length*1e9 clr_length_2*1e9
print idd_pipe_ua idd_test_ua

* ----------------------------------------------------------------------------
* Expected levels
* ----------------------------------------------------------------------------

* One entry a cycle k, from 50 ns + k * 100 ns. The vectors sit in the const
* plot so that the linearized plot below can read them.
setplot const
compose mode values 0 0 1 1 1 1 0 0 1 0
compose clrk values 0 0 1 0 0 0 0 0 1 0
compose yk   values 0 0 1 1 0 1 0 1 1 0
compose d1h  values 0 0 1 1 0 0 0 1 1 0
compose d1l  values 0 1 0 1 1 0 0 1 1 1
compose d2h  values 1 0 0 1 0 1 1 0 0 0
compose d2l  values 1 1 0 1 1 0 1 0 0 1
let e_dpa1 = mode*yk + (1 - mode)*d1l
let e_dna1 = 1 - e_dpa1
let e_dpb1 = (1 - mode)*d1l
let e_dnb1 = (1 - mode)*(1 - d1l)
let e_dpc1 = (1 - mode)*d1h
let e_dnc1 = (1 - mode)*(1 - d1h)
let e_dpa2 = mode*yk + (1 - mode)*d2l
let e_dna2 = 1 - e_dpa2
let e_dpc2 = mode + (1 - mode)*d2h
let e_dnc2 = (1 - mode)*(1 - d2h)
let e_dpd2 = (1 - mode)*d2h
let e_dnd2 = mode + (1 - mode)*(1 - d2h)
let e_cfi1 = 1 - mode
let e_inb1 = 1 - mode
let e_cft1 = 1 - mode + clrk
let e_cfo1 = clrk
let e_cfi2 = 1 - mode
let e_cft2 = 1 - mode + clrk
let e_cfo2 = clrk
setplot tran1

* ----------------------------------------------------------------------------
* Glitches and levels
* ----------------------------------------------------------------------------

echo
echo "clkgen level checks, error counts"

* Every DAC control must rise through 10 % once per enabled phase and never
* else. Counted on the raw points up to 935 ns, before the second reset.
let glitch_errors = 0
foreach s dpa1 dna1 dpb1 dnb1 dpc1 dnc1 dpa2 dna2 dpc2 dnc2 dpd2 dnd2
  let ex = e_$s
  let hi = v($s) gt vlo
  let nh = length(hi)
  let up = (hi[1,nh-1] gt hi[0,nh-2])*(time[1,nh-1] gt 1e-9)*(time[1,nh-1] lt 935e-9)
  let glitch_errors = glitch_errors + abs(mean(up)*(nh - 1) - mean(ex[0,8])*9)
end
let glitch_errors = floor(glitch_errors + 0.5)

* Stage-1 and stage-2 comparator clocks pulse once in every pipeline cycle
* and never in test mode, the stage-3 clocks once in every cycle.
let comparator_errors = 0
let pulses = 9 - mean(mode[0,8])*9
foreach s trk1 ck1 trk2 ck2 trk3 ck3
  if $s eq trk3
    let pulses = 9
  end
  let hi = v($s) gt vlo
  let nh = length(hi)
  let up = (hi[1,nh-1] gt hi[0,nh-2])*(time[1,nh-1] gt 1e-9)*(time[1,nh-1] lt 935e-9)
  let comparator_errors = comparator_errors + abs(mean(up)*(nh - 1) - pulses)
end
let comparator_errors = floor(comparator_errors + 0.5)
print glitch_errors comparator_errors

linearize
let step = 0.2n
let vsup = v(vddd)[20]
let vlo  = 0.1*vsup
let vmid = 0.5*vsup
let vhi  = 0.9*vsup

* DAC decode in the middle of the phase that enables it
let decode_errors = 0
foreach s dpa1 dna1 dpb1 dnb1 dpc1 dnc1
  let ex = e_$s
  let k = 0
  while k < 9
    let lv = v($s)[floor((125e-9 + k*100e-9)/step + 0.5)] gt vmid
    let decode_errors = decode_errors + (lv ne ex[k])
    let k = k + 1
  end
end
foreach s dpa2 dna2 dpc2 dnc2 dpd2 dnd2
  let ex = e_$s
  let k = 0
  while k < 10
    let lv = v($s)[floor((75e-9 + k*100e-9)/step + 0.5)] gt vmid
    let decode_errors = decode_errors + (lv ne ex[k])
    let k = k + 1
  end
end

* mode-dependent switch controls, stage 1 in phase 1, stage 2 in phase 2
let mode_errors = 0
foreach s cfi1 inb1 cft1 cfo1
  let ex = e_$s
  let k = 0
  while k < 10
    let lv = v($s)[floor((75e-9 + k*100e-9)/step + 0.5)] gt vmid
    let mode_errors = mode_errors + (lv ne ex[k])
    let k = k + 1
  end
end
foreach s cfi2 cft2 cfo2
  let ex = e_$s
  let k = 0
  while k < 9
    let lv = v($s)[floor((125e-9 + k*100e-9)/step + 0.5)] gt vmid
    let mode_errors = mode_errors + (lv ne ex[k])
    let k = k + 1
  end
end

* registers under reset with TEST_EN high
let reset_errors = 0
foreach t 100e-9 985e-9
  let n = floor($t/step + 0.5)
  let reset_errors = reset_errors + (v(test_on)[n] gt vlo) + (v(thz3)[n] gt vlo) + (v(bit)[n] gt vlo)
end

* no output at a mid level
let mid_levels = 0
foreach t 1e-9 75e-9 100e-9 985e-9
  let n = floor($t/step + 0.5)
  foreach s top1 cft1 cfi1 cfo1 ina1 inb1 dpa1 dpb1 dpc1 dna1 dnb1 dnc1 cma1 top2 cft2 cfi2 cfo2 in2 dpa2 dpc2 dpd2 dna2 dnc2 dnd2 cma2 trk1 ck1 trk2 ck2 trk3 ck3 thz3 bit test_on
    let mid_levels = mid_levels + (v($s)[n] gt vlo)*(v($s)[n] lt vhi)
  end
end

print decode_errors mode_errors reset_errors mid_levels
.endc

.end

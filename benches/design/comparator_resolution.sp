comparator_resolution: decision time for 5 mV of overdrive around two thresholds

* ============================================================================
* comparator_resolution.sp: comparator decision time at small overdrive
* ============================================================================

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/comparator.sp
.temp 27

* thrpos is the trip point that comparator_threshold finds at the corner
.param vdd=1.8 vcm={vdd/2} vref=0.4 over=5m thrpos=0.2 thrzer=0

* ----------------------------------------------------------------------------
* Supplies, references and clocks
* ----------------------------------------------------------------------------

vdd   vddd   0 {vdd}
vhalf half   0 {vdd/2}
vrp   refp_s 0 {vcm+vref}
vrn   refn_s 0 {vcm-vref}
vcm   vcm_s  0 {vcm}
rrp   refp_s refp 100
rrn   refn_s refn 100
rcm   vcm_s  vcm  100

* TRK falls at 50 ns, CK rises 0.3 ns later
vtrk trk_s 0 pulse(0 {vdd} 0.9n  0.2n 0.2n 48.8n 100n)
vck  ck_s  0 pulse(0 {vdd} 50.2n 0.2n 0.2n 49.8n 100n)
rtrk trk_s trk 100
rck  ck_s  ck  100

* ----------------------------------------------------------------------------
* Inputs, overdrive changing sign every cycle
* ----------------------------------------------------------------------------

vsgn sgn 0 pwl(0 1 10n 1 11n -1 110n -1 111n 1 210n 1 211n -1 310n -1 311n 1)
epos dpos 0 vol='v(sgn)*over + thrpos'
ezer dzer 0 vol='v(sgn)*over + thrzer'
epp ppos_s vcm_s dpos 0 0.5
epn npos_s vcm_s dpos 0 -0.5
ezp pzer_s vcm_s dzer 0 0.5
ezn nzer_s vcm_s dzer 0 -0.5
r1 ppos_s ppos 1k
r2 npos_s npos 1k
r3 pzer_s pzer 1k
r4 nzer_s nzer 1k

* ----------------------------------------------------------------------------
* Comparators at +Vref/4 and zero, 30 fF loads
* ----------------------------------------------------------------------------

vhi hi 0 {vdd}
vlo lo 0 0
xpos vddd 0 ppos npos refp refn vcm trk ck hi lo opos onpos comparator
xzer vddd 0 pzer nzer refp refn vcm trk ck lo hi ozer onzer comparator
c1 opos  0 30f
c2 onpos 0 30f
c3 ozer  0 30f
c4 onzer 0 30f

.control
set num_threads=1
save v(ck) v(opos) v(ozer) v(half)
tran 0.01n 400n
let worst = 0
let k = 0
while k < 4
  let t0 = k * 100n + 49n
  meas tran ckup when v(ck)=v(half) rise=1 from=$&t0
  meas tran tpos when v(opos)=v(half) cross=1 from=$&t0
  meas tran tzer when v(ozer)=v(half) cross=1 from=$&t0
  meas tran qpos find v(opos) at=$&t0
  meas tran qzer find v(ozer) at=$&t0
  let dpos = 1e9 * (tpos - ckup)
  let dzer = 1e9 * (tzer - ckup)
  echo cycle $&k delay_ns pos $&dpos zero $&dzer
  let k = k + 1
end
.endc
.end

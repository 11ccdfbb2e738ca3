comparator_threshold: trip points at +Vref/4, -Vref/4 and zero by bisection

* ============================================================================
* comparator_threshold.sp: comparator trip points by bisection
* ============================================================================

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/comparator.sp
.temp 27

.param vdd=1.8 vcm={vdd/2} vref=0.4 ckdelay=0.3n
.param dpos=0.2 dneg=-0.2 dzer=0

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdd  vddd   0 {vdd}
vrp  refp_s 0 {vcm+vref}
vrn  refn_s 0 {vcm-vref}
vcm  vcm_s  0 {vcm}
rrp  refp_s refp 100
rrn  refn_s refn 100
rcm  vcm_s  vcm  100

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------

* two cycles, and the second decision is read, because the first cycle
* after the operating point trips up to 6 mV away from the periodic one
vtrk trk_s 0 pulse(0 {vdd} 0.9n 0.2n 0.2n 48.8n 100n)
vck  ck_s  0 pulse(0 {vdd} {49.9n+ckdelay} 0.2n 0.2n 49.8n 100n)
rtrk trk_s trk 100
rck  ck_s  ck  100

* ----------------------------------------------------------------------------
* Inputs, one pair a comparator
* ----------------------------------------------------------------------------

vpos dpos 0 {dpos}
vneg dneg 0 {dneg}
vzer dzer 0 {dzer}
epp inpp vcm_s dpos 0 0.5
epn inpn vcm_s dpos 0 -0.5
enp innp vcm_s dneg 0 0.5
enn innn vcm_s dneg 0 -0.5
ezp inzp vcm_s dzer 0 0.5
ezn inzn vcm_s dzer 0 -0.5
r1 inpp ipp 1k
r2 inpn ipn 1k
r3 innp inp 1k
r4 innn inn 1k
r5 inzp izp 1k
r6 inzn izn 1k

* ----------------------------------------------------------------------------
* Comparators at +Vref/4, -Vref/4 and zero
* ----------------------------------------------------------------------------

vhi hi 0 {vdd}
vlo lo 0 0
xpos vddd 0 ipp ipn refp refn vcm trk ck hi lo opos npos comparator
xneg vddd 0 inp inn refp refn vcm trk ck lo lo oneg nneg comparator
xzer vddd 0 izp izn refp refn vcm trk ck lo hi ozer nzer comparator
c1 opos 0 30f
c2 npos 0 30f
c3 oneg 0 30f
c4 nneg 0 30f
c5 ozer 0 30f
c6 nzer 0 30f

.control
set num_threads=1
save opos oneg ozer
let lp = 0.05
let hp = 0.35
let ln = -0.35
let hn = -0.05
let lz = -0.15
let hz = 0.15
let k = 0
while k < 14
  let mp = (lp + hp) / 2
  let mn = (ln + hn) / 2
  let mz = (lz + hz) / 2
  alter vpos dc = mp
  alter vneg dc = mn
  alter vzer dc = mz
  tran 0.05n 153n
  meas tran qp find v(opos) at=153n
  meas tran qn find v(oneg) at=153n
  meas tran qz find v(ozer) at=153n
  if qp > 0.9
    let hp = mp
  else
    let lp = mp
  end
  if qn > 0.9
    let hn = mn
  else
    let ln = mn
  end
  if qz > 0.9
    let hz = mz
  else
    let lz = mz
  end
  destroy all
  let k = k + 1
end
let thr_pos = 1000 * (lp + hp) / 2
let thr_neg = 1000 * (ln + hn) / 2
let thr_zer = 1000 * (lz + hz) / 2
echo threshold_mV pos $&thr_pos neg $&thr_neg zero $&thr_zer
.endc
.end

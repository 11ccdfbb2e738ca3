comparator_function: decisions of the three threshold settings over one sequence

* ============================================================================
* comparator_function.sp: comparator decisions at the three thresholds
* ============================================================================

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/comparator.sp
.temp 27

.param vdd=1.8 vcm={vdd/2} vref=0.4

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vddp vddp   0 {vdd}
vddn vddn   0 {vdd}
vddz vddz   0 {vdd}
vrp  refp_s 0 {vcm+vref}
vrn  refn_s 0 {vcm-vref}
vcm  vcm_s  0 {vcm}
rrp  refp_s refp 100
rrn  refn_s refn 100
rcm  vcm_s  vcm  100

* ----------------------------------------------------------------------------
* Clocks
* ----------------------------------------------------------------------------

* TRK high 1 to 50 ns, CK high 50.3 to 100.3 ns of every 100 ns cycle
vtrk trk_s 0 pulse(0 {vdd} 0.9n  0.2n 0.2n 48.8n 100n)
vck  ck_s  0 pulse(0 {vdd} 50.2n 0.2n 0.2n 49.8n 100n)
rtrk trk_s trk 100
rck  ck_s  ck  100

* ----------------------------------------------------------------------------
* Input sequence
* ----------------------------------------------------------------------------

* one differential level per cycle, changed while TRK is high
.param t0=10n
vdif dif 0 pwl(0 0
+ {t0+0*100n} 0     {t0+0*100n+1n} 0.23
+ {t0+1*100n} 0.23  {t0+1*100n+1n} 0.17
+ {t0+2*100n} 0.17  {t0+2*100n+1n} -0.17
+ {t0+3*100n} -0.17 {t0+3*100n+1n} -0.23
+ {t0+4*100n} -0.23 {t0+4*100n+1n} 0.03
+ {t0+5*100n} 0.03  {t0+5*100n+1n} -0.03
+ {t0+6*100n} -0.03 {t0+6*100n+1n} 1.05
+ {t0+7*100n} 1.05  {t0+7*100n+1n} -1.05)
ep inp_s vcm_s dif 0 0.5
en inn_s vcm_s dif 0 -0.5
rinp inp_s inp 1k
rinn inn_s inn 1k

* stage input load, the MDAC sampling array seen by the comparators
cinp inp 0 1p
cinn inn 0 1p

* ----------------------------------------------------------------------------
* Comparators at +Vref/4, -Vref/4 and zero, one supply each
* ----------------------------------------------------------------------------

vhi hi 0 {vdd}
vlo lo 0 0
xpos vddp 0 inp inn refp refn vcm trk ck hi lo outp_pos outn_pos comparator
xneg vddn 0 inp inn refp refn vcm trk ck lo lo outp_neg outn_neg comparator
xzer vddz 0 inp inn refp refn vcm trk ck lo hi outp_zer outn_zer comparator
clpp outp_pos 0 30f
clpn outn_pos 0 30f
clnp outp_neg 0 30f
clnn outn_neg 0 30f
clzp outp_zer 0 30f
clzn outn_zer 0 30f

.control
set num_threads=1
save outp_pos outp_neg outp_zer i(vddp) i(vddn) i(vddz) inp inn dif vcm
tran 0.05n 850n
let k = 0
while k < 8
  let t = (k + 1) * 100n - 1n
  meas tran pos find v(outp_pos) at=$&t
  meas tran neg find v(outp_neg) at=$&t
  meas tran zer find v(outp_zer) at=$&t
  echo cycle $&k pos $&pos neg $&neg zero $&zer
  let k = k + 1
end
meas tran idd_pos avg i(vddp) from=100n to=800n
meas tran idd_neg avg i(vddn) from=100n to=800n
meas tran idd_zer avg i(vddz) from=100n to=800n
let kick = v(inp) - v(inn) - v(dif)
let cm = (v(inp) + v(inn)) / 2 - v(vcm)
let worst_eval = 0
let worst_track = 0
let k = 1
while k < 8
  let t1 = k * 100n + 49.5n
  let t2 = k * 100n + 60n
  let t3 = k * 100n + 0.5n
  let t4 = k * 100n + 9n
  meas tran e1 max kick from=$&t1 to=$&t2
  meas tran e2 min kick from=$&t1 to=$&t2
  meas tran r1 max kick from=$&t3 to=$&t4
  meas tran r2 min kick from=$&t3 to=$&t4
  let worst_eval = max(worst_eval, max(abs(e1), abs(e2)))
  let worst_track = max(worst_track, max(abs(r1), abs(r2)))
  let k = k + 1
end
let worst_eval = 1000 * worst_eval
let worst_track = 1000 * worst_track
echo kickback_differential_mV evaluation $&worst_eval track_start $&worst_track
.endc
.end

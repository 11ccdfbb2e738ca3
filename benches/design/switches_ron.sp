switches_ron: on-resistance of CFO, IN and the DAC switches over their signal ranges

* ============================================================================
* switches_ron.sp: switch on-resistance, quasi-static sweep
* ============================================================================

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../../cells/mdac_switches.sp
.temp -40

* The boosted gates hold no DC level, so the sweep is a slow ramp of the
* driven sides in one transient with every switch held on. Each switch then
* carries 10 uA and its resistance is the drop over that current.

.param vdd=1.62 vcm={vdd/2} vref=0.4 swing=0.52 itest=10u

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdd  vddd 0 {vdd}
vrp  refp_s 0 {vcm+vref}
vrn  refn_s 0 {vcm-vref}
rrp  refp_s refp 100
rrn  refn_s refn 100
vcmi vcmi 0 0.5

* ----------------------------------------------------------------------------
* Signal ramps
* ----------------------------------------------------------------------------

* outputs over VCM +- 0.52 V, inputs over VCM +- 0.4 V, from 100 ns to 1.1 us
vop op_s 0 pwl(0 {vcm-swing} 100n {vcm-swing} 1100n {vcm+swing})
vip ip_s 0 pwl(0 {vcm-vref}  100n {vcm-vref}  1100n {vcm+vref})
rop op_s outp 100
rip ip_s inp 100

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------

vhi  on_s 0 pwl(0 0 20n 0 20.2n {vdd})
rcfo on_s cfo 100
rina on_s ina 100
rdpb on_s dpb 100
rdnc on_s dnc 100
vlo  low 0 0

* ----------------------------------------------------------------------------
* Test currents
* ----------------------------------------------------------------------------

* The currents start once the switches have closed. Into a node that floats
* they would drive it to tens of volts, and its discharge at turn-on drained
* the bootstrap capacitor at ff and -40 C.
icfo 0 fbp pwl(0 0 30n 0 31n {itest})
iina 0 bap pwl(0 0 30n 0 31n {itest})
idpb 0 bbp pwl(0 0 30n 0 31n {itest})
idnc 0 bcp pwl(0 0 30n 0 31n {itest})

* ----------------------------------------------------------------------------
* Switch array
* ----------------------------------------------------------------------------

xsw vddd 0 inp inn outp outn sump sumn vcmi ftp ftn fbp fbn
+ bap bbp bcp bdp ban bbn bcn bdn refp refn low low low cfo
+ ina low low low low dpb low low low low dnc low mdac_switches
rinn inn vcmi 1k
rout outn vcmi 1k

.control
set num_threads=1
save v(outp) v(fbp) v(inp) v(bap) v(refp) v(bbp) v(refn) v(bcp)
tran 1n 1100n
let rcfo = (v(fbp)-v(outp))/10u
let rina = (v(bap)-v(inp))/10u
let rdpb = (v(bbp)-v(refp))/10u
let rdnc = (v(bcp)-v(refn))/10u
meas tran ron_cfo_max  max rcfo from=120n to=1100n
meas tran ron_cfo_min  min rcfo from=120n to=1100n
meas tran ron_in_max   max rina from=120n to=1100n
meas tran ron_in_min   min rina from=120n to=1100n
meas tran ron_dacp_max max rdpb from=120n to=1100n
meas tran ron_dacn_max max rdnc from=120n to=1100n
.endc
.end

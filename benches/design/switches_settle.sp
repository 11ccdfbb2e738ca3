switches_settle: sampling settling of IN and CFI and the charge step of the DAC

* ============================================================================
* switches_settle.sp: switch array on its capacitor array, one cycle
* ============================================================================

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/mdac_switches.sp
.include ../../cells/mdac_caps.sp
.temp 27

.param vdd=1.8 vcm={vdd/2} vref=0.4 swing=0.52 vin=-0.35

* ----------------------------------------------------------------------------
* Supplies, references and stand-in OTA levels
* ----------------------------------------------------------------------------

vdd  vddd   0 {vdd}
vrp  refp_s 0 {vcm+vref}
vrn  refn_s 0 {vcm-vref}
vci  vcmi_s 0 0.5
rrp  refp_s refp 100
rrn  refn_s refn 100
rci  vcmi_s vcmi 100

* outputs held at the previous residue, +0.52 V per side
vop outp_s 0 {vcm+swing}
von outn_s 0 {vcm-swing}
rop outp_s outp 200
ron outn_s outn 200

* stage input, vin differential, moved to its new level at 52 ns
vip inp_s 0 pwl(0 {vcm+vref} 52n {vcm+vref} 53n {vcm+vin/2})
vim inn_s 0 pwl(0 {vcm-vref} 52n {vcm-vref} 53n {vcm-vin/2})
rip inp_s inp 100
rim inn_s inn 100

* ----------------------------------------------------------------------------
* Controls
* ----------------------------------------------------------------------------

* DAC phase 1 to 49 ns (d = +1, CFO on), sampling 51 to 96 ns, then TOP opens
* at 96 ns, IN and CFI at 96.5 ns and the DAC returns at 97.5 ns
vdac dac_s 0 pwl(0 0 0.9n 0 1.1n {vdd} 48.9n {vdd} 49.1n 0 97.4n 0 97.6n {vdd})
vcfo cfo_s 0 pwl(0 0 0.9n 0 1.1n {vdd} 48.9n {vdd} 49.1n 0)
vtop top_s 0 pwl(0 0 50.9n 0 51.1n {vdd} 95.9n {vdd} 96.1n 0)
vsmp smp_s 0 pwl(0 0 50.9n 0 51.1n {vdd} 96.4n {vdd} 96.6n 0)
vcft cft_s 0 pwl(0 0 50.9n 0 51.1n {vdd})
rdac dac_s dac 100
rcfo cfo_s cfo 100
rtop top_s top 100
rsmp smp_s smp 100
rcft cft_s cft 100
vlo  low 0 0

* ----------------------------------------------------------------------------
* Stage
* ----------------------------------------------------------------------------

xsw vddd 0 inp inn outp outn sump sumn vcmi ftp ftn fbp fbn
+ bap bbp bcp bdp ban bbn bcn bdn refp refn top cft smp cfo
+ smp smp smp smp dac dac dac dac low low low low mdac_switches
xcap 0 sump sumn ftp ftn fbp fbn bap bbp bcp bdp ban bbn bcn bdn mdac_caps

.control
set num_threads=1
save v(inp) v(inn) v(bap) v(fbp) v(sump) v(sumn) v(ban)
tran 0.02n 110n
let errin = abs(v(bap) - v(inp))
let errcf = abs(v(fbp) - v(inp))
meas tran in_err_uV  find errin at=95.5n
meas tran cfi_err_uV find errcf at=95.5n
meas tran in_settle  when errin=1e-4 fall=last from=53n to=95.5n
meas tran cfi_settle when errcf=1e-4 fall=last from=53n to=95.5n
let sumdiff = v(sump) - v(sumn)
meas tran sum_held find sumdiff at=96.3n
meas tran sum_dac  find sumdiff at=109n
let in_err_uV  = 1e6 * in_err_uV
let cfi_err_uV = 1e6 * cfi_err_uV
let in_ns  = 1e9 * (in_settle - 53n)
let cfi_ns = 1e9 * (cfi_settle - 53n)
echo settle_to_0.1mV_ns in $&in_ns cfi $&cfi_ns error_at_45ns_uV in $&in_err_uV cfi $&cfi_err_uV
echo summing_node_step_V $&sum_held $&sum_dac
.endc
.end

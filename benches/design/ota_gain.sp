OTA incremental gain and output swing
* ============================================================================
* ota_gain.sp: OTA incremental gain across the output range
* ============================================================================

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.include ../../cells/ota.sp

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdda    vdda    0       {vdd}
vcm     vcmsrc  0       {vdd/2}
rvcm    vcmsrc  vcm     100
iib     vdda    ibias   10u

* ----------------------------------------------------------------------------
* Core with ideal loops
* ----------------------------------------------------------------------------

* The SC CMFB holds no DC, so an ideal servo stands in for it at cmc. Its
* steady state matches the SC network's, where cmc - vbref equals the output
* common-mode error.
xcore   vdda 0 inp inn outp outn vcmi ibias 0 0 0 cmc vbref ota_core
bcm     cmc     0       v = v(vbref) + (v(outp) + v(outn))/2 - v(vcm)

* differential servo, unity loop around the OTA
vtarget target  0       0
bdiff   vd      0       v = v(target) - (v(outp) - v(outn))
binp    inp     0       v = v(vcmi) + v(vd)/2
binn    inn     0       v = v(vcmi) - v(vd)/2

.options reltol=1e-5 vntol=1e-9 abstol=1e-14

.control
set num_threads=1
save outp outn vd vcm vdda
dc vtarget -1.5 1.5 0.005
let vdd_level = v(vdda)[0]
let vout = v(outp) - v(outn)
let gain = deriv(vout)/deriv(v(vd))
let gdb = db(abs(gain))
meas dc peak_db max gdb
let limit = peak_db - 6
meas dc gain_min_db min gdb from=-0.8 to=0.8
meas dc vout_pos find vout when gdb=limit cross=last
meas dc vout_neg find vout when gdb=limit cross=1
meas dc vcm_level find v(vcm) at=0
let edge_top = vdd_level - vcm_level - vout_pos/2
let edge_bottom = vcm_level + vout_neg/2
echo "edge_top_v = $&edge_top"
echo "edge_bottom_v = $&edge_bottom"
.endc
.end

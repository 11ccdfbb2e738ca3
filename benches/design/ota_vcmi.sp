OTA VCMI recovery after the summing-node reset
* ============================================================================
* ota_vcmi.sp: VCMI recovery after the summing-node reset
* ============================================================================

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.param tedge = 150p
.include ../../cells/ota.sp

* ----------------------------------------------------------------------------
* Supplies, references and clocks
* ----------------------------------------------------------------------------

vdda    vdda    0       {vdd}
vcm     vcmsrc  0       {vdd/2}
rvcm    vcmsrc  vcm     100
iib     vdda    ibias   10u
rsel1   vdda    csel1   1k
rsel0   0       csel0   1k
vcms    cmsx    0       pulse(0 {vdd} 1n {tedge} {tedge} 48n 100n)
vcma    cmax    0       pulse(0 {vdd} 51n {tedge} {tedge} 48n 100n)
rcms    cmsx    cms     100
rcma    cmax    cma     100

* ----------------------------------------------------------------------------
* OTA and the summing nodes
* ----------------------------------------------------------------------------

* Summing nodes are driven 50 mV above and 20 mV below VCMI in amplify, then
* reset to VCMI when CMS rises, which moves 45 fC of common-mode charge.
xota    vdda 0 inp inn outp outn vcm vcmi ibias csel1 csel0 cms cma cms ota
clp     outp    0       1.76p
cln     outn    0       1.76p
bpre    prep    0       v = v(vcmi) + 0.05
bprn    pren    0       v = v(vcmi) - 0.02
xprep   sump    cma     prep    0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpren   sumn    cma     pren    0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
csump   sump    0       1.4p
csumn   sumn    0       1.4p
xtopp   sump    cms     vcmi    0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtopn   sumn    cms     vcmi    0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
rinp    sump    inp     100
rinn    sumn    inn     100

.control
set num_threads=1
save vcmi
tran 0.02n 2.1u 1.8u 0.02n
meas tran vcmi_before find v(vcmi) at=2.0009u
meas tran vcmi_peak min v(vcmi) from=2.001u to=2.011u
meas tran vcmi_max max v(vcmi) from=2.001u to=2.011u
meas tran vcmi_10ns find v(vcmi) at=2.0111u
let step_mv = 1000*(vcmi_max - vcmi_before)
let error_10ns_mv = 1000*abs(vcmi_10ns - vcmi_before)
echo "vcmi_step_mv = $&step_mv"
echo "vcmi_error_10ns_mv = $&error_10ns_mv"
.endc
.end

OTA power-up, CMFB settling and supply current in the MDAC loop
* ============================================================================
* ota_startup.sp: power-up, CMFB settling and supply current
* ============================================================================

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.8
.param tclk = 100n  tedge = 150p  tgap = 1n
.include ../../cells/ota.sp

* ----------------------------------------------------------------------------
* Supplies, references and clocks
* ----------------------------------------------------------------------------

vdda    vdda    0       pwl(0 0 1u {vdd})
vddd    vddd    0       pwl(0 0 1u {vdd})
bvcm    vcmsrc  0       v = v(vdda)/2
rvcm    vcmsrc  vcm     100
iib     vdda    ibias   10u
rsel1   vddd    csel1   1k
rsel0   0       csel0   1k

* CMS is high over the sampling half, CMA over the amplifying half
vcms    cmsd    0       pulse(0 1 {tgap} {tedge} {tedge} {tclk/2-2*tgap} {tclk})
vcma    cmad    0       pulse(0 1 {tclk/2+tgap} {tedge} {tedge} {tclk/2-2*tgap} {tclk})
bcms    cmsx    0       v = v(cmsd)*v(vddd)
bcma    cmax    0       v = v(cmad)*v(vddd)
rcms    cmsx    cms     100
rcma    cmax    cma     100

* ----------------------------------------------------------------------------
* OTA in the MDAC loop at zero input
* ----------------------------------------------------------------------------

xota    vdda 0 sump sumn outp outn vcm vcmi ibias csel1 csel0 cms cma cms ota

cfp     outp    sumn    0.6p
cfn     outn    sump    0.6p
csp     sump    vcm     0.6p
csn     sumn    vcm     0.6p
cpp     sump    0       0.16p
cpn     sumn    0       0.16p
clp     outp    0       1.76p
cln     outn    0       1.76p

* reset switches of the stage
xtopp   sump    cms     vcmi    0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtopn   sumn    cms     vcmi    0   sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xosh    outp    cms     outn    0   sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
save outp outn vcm vcmi i(vdda)
tran 0.2n 4u 0 0.2n
let cm_error = (v(outp) + v(outn))/2 - v(vcm)
meas tran cm_error_2us find cm_error at=1.995u
meas tran cm_error_3us find cm_error at=2.995u
meas tran cm_error_4us find cm_error at=3.995u
meas tran diff_4us find v(outp)-v(outn) at=3.995u
meas tran vcmi_level find v(vcmi) at=3.995u
meas tran idd avg i(vdda) from=3u to=4u
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
.endc
.end

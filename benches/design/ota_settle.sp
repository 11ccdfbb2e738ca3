OTA step settling in the MDAC loop
* ============================================================================
* ota_settle.sp: 0.8 V differential step settling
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
* OTA in the MDAC loop, 0.8 V differential output step
* ----------------------------------------------------------------------------

xota    vdda 0 sump sumn outp outn vcm vcmi ibias csel1 csel0 cms cma cms ota

cfp     outp    sumn    0.6p
cfn     outn    sump    0.6p
* Cs bottom plates step by 0.4 V each way as amplify starts at 2.55 us
vstep   stepd   0       pwl(0 0 2.551u 0 2.55115u 1 2.599u 1 2.59915u 0)
bbotp   botpx   0       v = v(vcm) + 0.4*v(stepd)
bbotn   botnx   0       v = v(vcm) - 0.4*v(stepd)
rbotp   botpx   botp    100
rbotn   botnx   botn    100
csp     sump    botp    0.6p
csn     sumn    botn    0.6p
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
save outp outn
tran 0.05n 2.6u 2.4u 0.05n
let vout = v(outp) - v(outn)
meas tran vout_final find vout at=2.5985u
meas tran vout_32ns find vout at=2.5831u
meas tran vout_40ns find vout at=2.591u
let settle_error_mv = 1000*abs(vout_32ns - vout_final)
echo "settle_error_32ns_mv = $&settle_error_mv"
.endc
.end

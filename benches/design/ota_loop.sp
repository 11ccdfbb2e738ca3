OTA differential loop gain in the MDAC and integrator configurations
* ============================================================================
* ota_loop.sp: differential loop gain and phase margin
* ============================================================================

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd = 1.8

* MDAC configuration by default, the integrator values are swapped in below
.param cf = 0.6p  cin = 0.76p  cload = 1.76p  sel1 = 0  sel0 = 1
.include ../../cells/ota.sp

* ----------------------------------------------------------------------------
* Supplies and references
* ----------------------------------------------------------------------------

vdda    vdda    0       {vdd}
vcm     vcmsrc  0       {vdd/2}
rvcm    vcmsrc  vcm     100
iib     vdda    ibias   10u
vsel1   csel1   0       {sel1*vdd}
vsel0   csel0   0       {sel0*vdd}

* ----------------------------------------------------------------------------
* OTA with the loop broken at its gates
* ----------------------------------------------------------------------------

* The gates take their DC from an ideal servo through the inductors and the
* test signal through the large capacitors. The servo holds the outputs at
* zero difference, as the reset does in the circuit.
xota    vdda 0 gp gn outp outn vcmi ibias csel1 csel0 0 cmc vbref ota_core
bcm     cmc     0       v = v(vbref) + (v(outp) + v(outn))/2 - v(vcm)
bbiasp  biasp   0       v = v(vcmi) - (v(outp) - v(outn))/2
bbiasn  biasn   0       v = v(vcmi) + (v(outp) - v(outn))/2
lbp     biasp   gp      1e9
lbn     biasn   gn      1e9
vtest   test    0       dc 0 ac 1
etestn  testn   0       test 0 -1
ctp     test    gp      1
ctn     testn   gn      1

* ----------------------------------------------------------------------------
* Feedback network and loads
* ----------------------------------------------------------------------------

* 1 kohm stands for the bootstrapped CFO switch at slow
rfop    outp    fbp     1k
rfon    outn    fbn     1k
cfp     fbp     sumn    {cf}
cfn     fbn     sump    {cf}
cinp    sump    0       {cin}
cinn    sumn    0       {cin}
rsump   sump    vcmi    1e12
rsumn   sumn    vcmi    1e12
clp     outp    0       {cload}
cln     outn    0       {cload}

* The return nodes see the gates of an identical core, loaded the same way.
xdummy  vdda 0 sump sumn doutp doutn dvcmi ibias csel1 csel0 0 dcmc dvbref ota_core
bdcm    dcmc    0       v = v(dvbref) + (v(doutp) + v(doutn))/2 - v(vcm)
cdlp    doutp   0       {cload}
cdln    doutn   0       {cload}

.control
set num_threads=1
save gp gn sump sumn

ac dec 40 1k 2G
let loop = -(v(sump) - v(sumn))/(v(gp) - v(gn))
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac dc_db find loopdb at=1k
meas ac fc_mdac when loopdb=0 fall=1
meas ac ph_mdac find loopph at=fc_mdac
let pm_mdac = 180 + ph_mdac
echo "pm_mdac_deg = $&pm_mdac"

alterparam cin = 0.322p
alterparam cload = 1.0p
alterparam sel1 = 1
alterparam sel0 = 0
reset
ac dec 40 1k 2G
let loop = -(v(sump) - v(sumn))/(v(gp) - v(gn))
let loopdb = db(loop)
let loopph = 180/pi*cph(loop)
meas ac fc_integrator when loopdb=0 fall=1
meas ac ph_integrator find loopph at=fc_integrator
let pm_integrator = 180 + ph_integrator
echo "pm_integrator_deg = $&pm_integrator"
.endc
.end

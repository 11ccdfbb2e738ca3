* ============================================================================
* rig.sp: references, bias currents and the back-end load
* ============================================================================

* Each deck that includes this file gives the supplies vdda and vddd, their
* ramp time, and the inputs.

* ----------------------------------------------------------------------------
* References and common mode
* ----------------------------------------------------------------------------

* The references rise with the supplies, as on a board. REFP on the source
* of a DAC PMOS whose n-well is still at 0 V would forward-bias the well.
vrefp refps 0 pwl(0 0 {ramp} {vdd/2+0.4})
rrefp refps refp 5
crefp refp 0 1n
vrefn refns 0 pwl(0 0 {ramp} {vdd/2-0.4})
rrefn refns refn 5
crefn refn 0 1n
vvcm vcms 0 pwl(0 0 {ramp} {vdd/2})
rvcm vcms vcm 100
cvcm vcm 0 100p

* ----------------------------------------------------------------------------
* Bias currents into the pins
* ----------------------------------------------------------------------------

ibias1 vdda ibias1 10u
ribias1 vdda ibias1 100meg
ibias2 vdda ibias2 10u
ribias2 vdda ibias2 100meg

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------

.include backend_load.sp

xload 0 vddd resp resn vcm backend_load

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

* back end: the stage-3 sampling network, 8 units a side
.subckt backend_load VSS VDDD RESP RESN VCM
xcp1 RESP bp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcp2 RESP bp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcp3 RESP bp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcp4 RESP bp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcp5 RESP bp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcp6 RESP bp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcp7 RESP bp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcp8 RESP bp sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcn1 RESN bn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcn2 RESN bn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcn3 RESN bn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcn4 RESN bn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcn5 RESN bn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcn6 RESN bn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcn7 RESN bn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xcn8 RESN bn sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xswp bp VDDD VCM VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswn bn VDDD VCM VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends backend_load

xload 0 vddd resp resn vcm backend_load

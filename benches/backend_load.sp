* ============================================================================
* backend_load.sp: stage-3 sampling network as the back-end load
* ============================================================================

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

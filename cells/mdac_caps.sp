* ============================================================================
* mdac_caps.sp: sampling and feedback MIM arrays of one stage
* ============================================================================

* Each unit is one cap_mim_m3_1, 8.5 um square, 150 fF at typical. The capm
* plate (c0) faces the summing node and the met3 plate (c1) faces the switches,
* so the met3-to-substrate parasitic loads a driven node.

.subckt mdac_caps VSS SUMP SUMN FTP FTN FBP FBN BAP BBP BCP BDP BAN BBN BCN BDN

* sampling units, P side
xcsap SUMP BAP sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5    $ Cu 150 fF: kT/C and MIM matching
xcsbp SUMP BBP sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5    $ same unit, own instance for mismatch
xcscp SUMP BCP sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5    $ same unit
xcsdp SUMP BDP sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5    $ same unit

* sampling units, N side
xcsan SUMN BAN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5    $ Cu
xcsbn SUMN BBN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5    $ Cu
xcscn SUMN BCN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5    $ Cu
xcsdn SUMN BDN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5    $ Cu

* feedback units, P side
xcf1p FTP FBP sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5     $ Cf = 4 Cu sets the gain of 2
xcf2p FTP FBP sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5     $ Cu
xcf3p FTP FBP sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5     $ Cu
xcf4p FTP FBP sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5     $ Cu

* feedback units, N side
xcf1n FTN FBN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5     $ Cu
xcf2n FTN FBN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5     $ Cu
xcf3n FTN FBN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5     $ Cu
xcf4n FTN FBN sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5     $ Cu

* ----------------------------------------------------------------------------
* Estimated wire loads (until the array is drawn)
* ----------------------------------------------------------------------------

* The kit's MIM model has no met3-to-substrate term. About 4 fF a unit is
* taken for an 8.5 um plate with its fringe.
cwbap BAP VSS 4f
cwbbp BBP VSS 4f
cwbcp BCP VSS 4f
cwbdp BDP VSS 4f
cwban BAN VSS 4f
cwbbn BBN VSS 4f
cwbcn BCN VSS 4f
cwbdn BDN VSS 4f
cwfbp FBP VSS 16f
cwfbn FBN VSS 16f

* plate routing inside the array
cwsump SUMP VSS 20f
cwsumn SUMN VSS 20f
cwftp  FTP  VSS 10f
cwftn  FTN  VSS 10f

.ends mdac_caps

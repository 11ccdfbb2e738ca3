BAOS stability: OTA loop gains in the MDAC and integrator configurations

* ============================================================================
* stability.sp: OTA loop gains and the common-mode loops
* ============================================================================

* hand-run defaults; the corner sets its own
.param vdd=1.8 vddd=1.8
.param cselt1=1 cselt0=0

.include supplies.sp

* The loop-gain instances run from their own rails, which are off through
* the transient (so they cost nothing there) and on for the operating point
* and the AC sweep, where a source takes its dc value.
vdda_ac vdda_ac 0 dc {vdd} pwl(0 0)
vddd_ac vddd_ac 0 dc {vddd} pwl(0 0)
von son 0 dc {vddd} pwl(0 0)
voff soff 0 0
vsp csp1 0 dc {cselp1*vddd} pwl(0 0)
vsp0 csp0 0 dc {cselp0*vddd} pwl(0 0)
vst cst1 0 dc {cselt1*vddd} pwl(0 0)
vst0 cst0 0 dc {cselt0*vddd} pwl(0 0)

* Own references too: a loop-gain instance with its wells at 0 V would load
* the shared ones through forward-biased junctions during the transient.
vrefp_ac refp_ac 0 dc {vdd/2+0.4} pwl(0 0)
vrefn_ac refn_ac 0 dc {vdd/2-0.4} pwl(0 0)
vvcm_ac vcm_ac 0 dc {vdd/2} pwl(0 0)

* ----------------------------------------------------------------------------
* Operating stage pair: the voltages that the floating nodes take
* ----------------------------------------------------------------------------

* Pipeline mode at zero input. Its node voltages at the end of each phase
* set the DC-only holds of the loop-gain instances below.
rinp vcm vinp 100
rinn vcm vinn 100
vdpab dpabs 0 pulse(0 {vddd} 51.4n 0.2n 0.2n 47.8n 100n)
rdpab dpabs dpab 100
vdncd dncds 0 pulse(0 {vddd} 51.4n 0.2n 0.2n 47.8n 100n)
rdncd dncds dncd 100
vdnab dnab 0 0
vdpcd dpcd 0 0
.include pair.sp
.include stage1.sp

* DC-only holds: 1 GH is a short for the operating point and open above 1 Hz
vhcmca1 hcmca1 0 {vdd/2}
vhcmcs1 hcmcs1 0 {vdd/2}
vhcmca2 hcmca2 0 {vdd/2}
vhcmcs2 hcmcs2 0 {vdd/2}
vhgate1 hgate1 0 {vdd}
vhgate2 hgate2 0 {vdd}
vhgin   hgin   0 {vdd}
vhsum   hsum   0 0.5

* ----------------------------------------------------------------------------
* Loop gain: inject at the OTA inputs, return at the open CFT
* ----------------------------------------------------------------------------

* Each configuration has the stage under test (CFT open, the loop broken
* between the Cf top plate and the summing node), a replica whose summing
* node loads the return node as the real one does, and the real next stage
* as the load. The replica's own Cf is isolated.
vinj inj 0 dc 0 ac 1

.subckt inject vcmi sump sumn inj dv
bp sump 0 v = v(vcmi) + 0.5*(v(inj) + v(dv))
bn sumn 0 v = v(vcmi) - 0.5*(v(inj) + v(dv))
.ends inject

.subckt hold node level
lh node level 1g
.ends hold

* The output common mode hangs on cmc with a gain of several hundred, so a
* fixed cmc puts the outputs near a rail. This DC-only servo moves cmc from
* its transient value until the output common mode sits at VCM.
.subckt cmhold node outp outn level vcm
bservo src 0 v = v(level) + 10*((v(outp) + v(outn))/2 - v(vcm))
lh node src 1g
.ends cmhold


* ---- A: stage 1, MDAC configuration (d = 0), pipeline CSEL
*                                                      TOP CFT CFI CFO INA INB INC IND DPA DPB DPC DPD DNA DNB DNC DND
xa vdda_ac vddd_ac 0 vcm_ac vcm_ac aop aon refp_ac refn_ac vcm_ac iba csp1 csp0 soff son
+ soff soff soff son soff soff soff soff son son soff soff soff soff son son mdac
xar vdda_ac vddd_ac 0 vcm_ac vcm_ac arp arn refp_ac refn_ac vcm_ac ibar csp1 csp0 soff son
+ soff soff soff soff soff soff soff soff son son soff soff soff soff son son mdac
xal vdda_ac vddd_ac 0 aop aon alp aln refp_ac refn_ac vcm_ac ibal csp1 csp0 son soff
+ son son son soff son son son son soff soff soff soff soff soff soff soff mdac
xac1 vddd_ac 0 aop aon refp_ac refn_ac vcm_ac son soff vddd_ac 0 ac1p ac1n comparator
xac2 vddd_ac 0 aop aon refp_ac refn_ac vcm_ac son soff 0 0 ac2p ac2n comparator
cwaop aop 0 50f
cwaon aon 0 50f
xai xa.vcmi xa.sump xa.sumn inj 0 inject
vaj1 xa.ftp xar.sump 0
vaj2 xa.ftn xar.sumn 0
xha1 xa.ftp hsum hold
xha2 xa.ftn hsum hold
xha3 xar.ftp hsum hold
xha4 xar.ftn hsum hold
xha5 xar.fbp vcm_ac hold
xha6 xar.fbn vcm_ac hold
xha7 xa.xota.cmc aop aon hcmca1 vcm_ac cmhold
xha8 xar.xota.cmc arp arn hcmca1 vcm_ac cmhold
xha9 xal.xota.cmc alp aln hcmcs2 vcm_ac cmhold
xha10 xa.xsw.xcfop.gate hgate1 hold
xha11 xa.xsw.xcfon.gate hgate1 hold
xhxalinap xal.xsw.xinap.gate hgin hold
xhxalinbp xal.xsw.xinbp.gate hgin hold
xhxalincp xal.xsw.xincp.gate hgin hold
xhxalindp xal.xsw.xindp.gate hgin hold
xhxalinan xal.xsw.xinan.gate hgin hold
xhxalinbn xal.xsw.xinbn.gate hgin hold
xhxalincn xal.xsw.xincn.gate hgin hold
xhxalindn xal.xsw.xindn.gate hgin hold
xhxalcfip xal.xsw.xcfip.gate hgin hold
xhxalcfin xal.xsw.xcfin.gate hgin hold

* ---- B: stage 1, integrator configuration (y = +1), test CSEL
xb vdda_ac vddd_ac 0 vcm_ac vcm_ac bop bon refp_ac refn_ac vcm_ac ibb cst1 cst0 soff son
+ soff soff soff son soff soff soff soff son soff soff soff soff soff soff soff mdac
xbr vdda_ac vddd_ac 0 vcm_ac vcm_ac brp brn refp_ac refn_ac vcm_ac ibbr cst1 cst0 soff son
+ soff soff soff soff soff soff soff soff son soff soff soff soff soff soff soff mdac
xbl vdda_ac vddd_ac 0 bop bon blp bln refp_ac refn_ac vcm_ac ibbl cst1 cst0 son soff
+ son soff soff soff son son son son soff soff soff soff soff soff soff soff mdac
xbc1 vddd_ac 0 bop bon refp_ac refn_ac vcm_ac son soff vddd_ac 0 bc1p bc1n comparator
xbc2 vddd_ac 0 bop bon refp_ac refn_ac vcm_ac son soff 0 0 bc2p bc2n comparator
cwbop bop 0 50f
cwbon bon 0 50f
xbi xb.vcmi xb.sump xb.sumn inj 0 inject
vbj1 xb.ftp xbr.sump 0
vbj2 xb.ftn xbr.sumn 0
xhb1 xb.ftp hsum hold
xhb2 xb.ftn hsum hold
xhb3 xbr.ftp hsum hold
xhb4 xbr.ftn hsum hold
xhb5 xbr.fbp vcm_ac hold
xhb6 xbr.fbn vcm_ac hold
xhb7 xb.xota.cmc bop bon hcmca1 vcm_ac cmhold
xhb8 xbr.xota.cmc brp brn hcmca1 vcm_ac cmhold
xhb9 xbl.xota.cmc blp bln hcmcs2 vcm_ac cmhold
xhb10 xb.xsw.xcfop.gate hgate1 hold
xhb11 xb.xsw.xcfon.gate hgate1 hold
xhb12 xbl.ftp hsum hold
xhb13 xbl.ftn hsum hold
xhb14 xbl.fbp vcm_ac hold
xhb15 xbl.fbn vcm_ac hold
xhxbbp xb.bbp vcm_ac hold
xhxbbn xb.bbn vcm_ac hold
xhxbcp xb.bcp vcm_ac hold
xhxbcn xb.bcn vcm_ac hold
xhxbdp xb.bdp vcm_ac hold
xhxbdn xb.bdn vcm_ac hold
xhxbrbp xbr.bbp vcm_ac hold
xhxbrbn xbr.bbn vcm_ac hold
xhxbrcp xbr.bcp vcm_ac hold
xhxbrcn xbr.bcn vcm_ac hold
xhxbrdp xbr.bdp vcm_ac hold
xhxbrdn xbr.bdn vcm_ac hold
xhxblinap xbl.xsw.xinap.gate hgin hold
xhxblinbp xbl.xsw.xinbp.gate hgin hold
xhxblincp xbl.xsw.xincp.gate hgin hold
xhxblindp xbl.xsw.xindp.gate hgin hold
xhxblinan xbl.xsw.xinan.gate hgin hold
xhxblinbn xbl.xsw.xinbn.gate hgin hold
xhxblincn xbl.xsw.xincn.gate hgin hold
xhxblindn xbl.xsw.xindn.gate hgin hold

* ---- C: stage 2, MDAC configuration (d = 0), pipeline CSEL
xc vdda_ac vddd_ac 0 vcm_ac vcm_ac cop con refp_ac refn_ac vcm_ac ibc csp1 csp0 soff son
+ soff soff soff son soff soff soff soff son son soff soff soff soff son son mdac
xcr vdda_ac vddd_ac 0 vcm_ac vcm_ac crp crn refp_ac refn_ac vcm_ac ibcr csp1 csp0 soff son
+ soff soff soff soff soff soff soff soff son son soff soff soff soff son son mdac
xcl 0 vddd_ac cop con vcm_ac backend_load
xcc1 vddd_ac 0 cop con refp_ac refn_ac vcm_ac son soff vddd_ac 0 cc1p cc1n comparator
xcc2 vddd_ac 0 cop con refp_ac refn_ac vcm_ac son soff 0 0 cc2p cc2n comparator
cwcop cop 0 30f
cwcon con 0 30f
xci xc.vcmi xc.sump xc.sumn inj 0 inject
vcj1 xc.ftp xcr.sump 0
vcj2 xc.ftn xcr.sumn 0
xhc1 xc.ftp hsum hold
xhc2 xc.ftn hsum hold
xhc3 xcr.ftp hsum hold
xhc4 xcr.ftn hsum hold
xhc5 xcr.fbp vcm_ac hold
xhc6 xcr.fbn vcm_ac hold
xhc7 xc.xota.cmc cop con hcmca2 vcm_ac cmhold
xhc8 xcr.xota.cmc crp crn hcmca2 vcm_ac cmhold
xhc10 xc.xsw.xcfop.gate hgate2 hold
xhc11 xc.xsw.xcfon.gate hgate2 hold

* ---- D: stage 2, integrator configuration (y = +1), test CSEL
xd vdda_ac vddd_ac 0 vcm_ac vcm_ac dop don refp_ac refn_ac vcm_ac ibd cst1 cst0 soff son
+ soff soff soff son soff soff soff soff son son son soff soff soff soff son mdac
xdr vdda_ac vddd_ac 0 vcm_ac vcm_ac drp drn refp_ac refn_ac vcm_ac ibdr cst1 cst0 soff son
+ soff soff soff soff soff soff soff soff son son son soff soff soff soff son mdac
xdl 0 vddd_ac dop don vcm_ac backend_load
xdc1 vddd_ac 0 dop don refp_ac refn_ac vcm_ac son soff vddd_ac vddd_ac dc1p dc1n comparator
xdc2 vddd_ac 0 dop don refp_ac refn_ac vcm_ac son soff 0 0 dc2p dc2n comparator
cwdop dop 0 30f
cwdon don 0 30f
xdi xd.vcmi xd.sump xd.sumn inj 0 inject
vdj1 xd.ftp xdr.sump 0
vdj2 xd.ftn xdr.sumn 0
xhd1 xd.ftp hsum hold
xhd2 xd.ftn hsum hold
xhd3 xdr.ftp hsum hold
xhd4 xdr.ftn hsum hold
xhd5 xdr.fbp vcm_ac hold
xhd6 xdr.fbn vcm_ac hold
xhd7 xd.xota.cmc dop don hcmca2 vcm_ac cmhold
xhd8 xdr.xota.cmc drp drn hcmca2 vcm_ac cmhold
xhd10 xd.xsw.xcfop.gate hgate2 hold
xhd11 xd.xsw.xcfon.gate hgate2 hold

* ---- E: common-mode loops, broken at cmc between the CMFB and the core
* A dummy core loads the return node with the core's own cmc input. The
* outputs carry the amplify load of stage 1 (2.14 pF) or stage 2 (1.5 pF),
* or the sampling-phase load (0.1 pF) with the refresh capacitors shared.
vinjcm injcm 0 dc 0 ac 1

.subckt cm_loop vdda vss vcm_ac hold injcm cms cma csel1 csel0 ret
+ params: cload=1p
xcore vdda vss vi vi op on vi ib csel1 csel0 cin vb ota_core
bservo sv0 0 v = v(hold) + 10*((v(op) + v(on))/2 - v(vcm))
lservo sv0 sv 1g
csv sv 0 1
bin cin 0 v = v(sv) + v(injcm)
xcmfb vdda vss op on vcm_ac cms cma ret vb ota_cmfb
xdummy vdda vss vd vd dp dn vd ibd csel1 csel0 ret vbd ota_core
xret ret dp dn hold vcm_ac cmhold
ib vdda ib dc 10u pwl(0 0)
ibd vdda ibd dc 10u pwl(0 0)
cop op 0 {cload}
con on 0 {cload}
cdp dp 0 {cload}
cdn dn 0 {cload}
.ends cm_loop

xe1 vdda_ac 0 vcm_ac hcmca1 injcm soff son csp1 csp0 e1r cm_loop cload=2.14p
xe2 vdda_ac 0 vcm_ac hcmca2 injcm soff son csp1 csp0 e2r cm_loop cload=1.5p
xe3 vdda_ac 0 vcm_ac hcmcs1 injcm son soff csp1 csp0 e3r cm_loop cload=0.1p

* Starting guesses for the held operating point: outputs at VCM, cmc near
* its transient level. Without them Newton can land on a solution with the
* outputs near ground.
.nodeset v(aop)={vdd/2}
.nodeset v(aon)={vdd/2}
.nodeset v(arp)={vdd/2}
.nodeset v(arn)={vdd/2}
.nodeset v(alp)={vdd/2}
.nodeset v(aln)={vdd/2}
.nodeset v(bop)={vdd/2}
.nodeset v(bon)={vdd/2}
.nodeset v(brp)={vdd/2}
.nodeset v(brn)={vdd/2}
.nodeset v(blp)={vdd/2}
.nodeset v(bln)={vdd/2}
.nodeset v(cop)={vdd/2}
.nodeset v(con)={vdd/2}
.nodeset v(crp)={vdd/2}
.nodeset v(crn)={vdd/2}
.nodeset v(dop)={vdd/2}
.nodeset v(don)={vdd/2}
.nodeset v(drp)={vdd/2}
.nodeset v(drn)={vdd/2}
.nodeset v(xe1.op)={vdd/2}
.nodeset v(xe1.on)={vdd/2}
.nodeset v(xe1.dp)={vdd/2}
.nodeset v(xe1.dn)={vdd/2}
.nodeset v(xe2.op)={vdd/2}
.nodeset v(xe2.on)={vdd/2}
.nodeset v(xe2.dp)={vdd/2}
.nodeset v(xe2.dn)={vdd/2}
.nodeset v(xe3.op)={vdd/2}
.nodeset v(xe3.on)={vdd/2}
.nodeset v(xe3.dp)={vdd/2}
.nodeset v(xe3.dn)={vdd/2}
.nodeset v(xa.xota.cmc)={0.362*vdd}
.nodeset v(xar.xota.cmc)={0.362*vdd}
.nodeset v(xal.xota.cmc)={0.362*vdd}
.nodeset v(xb.xota.cmc)={0.362*vdd}
.nodeset v(xbr.xota.cmc)={0.362*vdd}
.nodeset v(xbl.xota.cmc)={0.362*vdd}
.nodeset v(xc.xota.cmc)={0.362*vdd}
.nodeset v(xcr.xota.cmc)={0.362*vdd}
.nodeset v(xd.xota.cmc)={0.362*vdd}
.nodeset v(xdr.xota.cmc)={0.362*vdd}
.nodeset v(e1r)={0.362*vdd}
.nodeset v(e2r)={0.362*vdd}
.nodeset v(e3r)={0.362*vdd}

* bias currents of the loop-gain instances
iiba vdda_ac iba dc 10u pwl(0 0)
iibar vdda_ac ibar dc 10u pwl(0 0)
iibal vdda_ac ibal dc 10u pwl(0 0)
iibb vdda_ac ibb dc 10u pwl(0 0)
iibbr vdda_ac ibbr dc 10u pwl(0 0)
iibbl vdda_ac ibbl dc 10u pwl(0 0)
iibc vdda_ac ibc dc 10u pwl(0 0)
iibcr vdda_ac ibcr dc 10u pwl(0 0)
iibd vdda_ac ibd dc 10u pwl(0 0)
iibdr vdda_ac ibdr dc 10u pwl(0 0)

* ----------------------------------------------------------------------------
* Run: transient for the holds, then the loop gains
* ----------------------------------------------------------------------------

* Cycle 9 on the bench phases, after the start-up at slow: phase 1 ends at
* 949 ns, phase 2 at 999 ns.
.tran 0.1n 1u 0 10n

.control
save v(xs1.xota.cmc) v(xs2.xota.cmc) v(xs1.xsw.xcfop.gate)
+ v(xs2.xsw.xcfop.gate) v(xs2.xsw.xinap.gate) v(xs1.sump)
+ v(r1p) v(r1n) v(resp) v(resn)
+ v(xa.ftp) v(xa.ftn)
+ v(xb.ftp) v(xb.ftn) v(xc.ftp) v(xc.ftn) v(xd.ftp) v(xd.ftn) v(e1r) v(e2r) v(e3r)
run

* levels at the end of each phase of cycle 9
meas tran cmca1 find v(xs1.xota.cmc) at=998.8n
meas tran cmca2 find v(xs2.xota.cmc) at=948.8n
meas tran cmcs2 find v(xs2.xota.cmc) at=998.8n
meas tran cmcs1 find v(xs1.xota.cmc) at=948.8n
meas tran gate1 find v(xs1.xsw.xcfop.gate) at=998.8n
meas tran gate2 find v(xs2.xsw.xcfop.gate) at=948.8n
meas tran gatein find v(xs2.xsw.xinap.gate) at=998.8n
meas tran vsum find v(xs1.sump) at=998.8n
meas tran r1pa find v(r1p) at=998.8n
meas tran r1na find v(r1n) at=998.8n
meas tran r1ps find v(r1p) at=948.8n
meas tran r1ns find v(r1n) at=948.8n
meas tran r2pa find v(resp) at=948.8n
meas tran r2na find v(resn) at=948.8n
meas tran r2ps find v(resp) at=998.8n
meas tran r2ns find v(resn) at=998.8n
alter vhcmca1 dc = cmca1
alter vhcmca2 dc = cmca2
alter vhcmcs2 dc = cmcs2
alter vhcmcs1 dc = cmcs1
alter vhgate1 dc = gate1
alter vhgate2 dc = gate2
alter vhgin dc = gatein
alter vhsum dc = vsum
echo "cmc_stage1_v = $&cmca1"
echo "cmc_stage2_v = $&cmca2"
echo "gate_cfo1_v = $&gate1"
echo "gate_cfo2_v = $&gate2"
echo "gate_in_v = $&gatein"
echo "summing_node_v = $&vsum"
let cm1a = (r1pa + r1na)/2
let cm1s = (r1ps + r1ns)/2
let cm2a = (r2pa + r2na)/2
let cm2s = (r2ps + r2ns)/2
echo "tran_cm_stage1_v = $&cm1a"
echo "tran_cm_stage2_v = $&cm2a"

op

* every held instance against the transient it stands for
let held = ((v(aop) + v(aon))/2 - cm1a)*1e3
echo "held_cm_a_mv = $&held"
let held = (v(xa.xota.cmc) - cmca1)*1e3
echo "held_cmc_a_mv = $&held"
let held = ((v(arp) + v(arn))/2 - cm1a)*1e3
echo "held_cm_ar_mv = $&held"
let held = (v(xar.xota.cmc) - cmca1)*1e3
echo "held_cmc_ar_mv = $&held"
let held = ((v(alp) + v(aln))/2 - cm2s)*1e3
echo "held_cm_al_mv = $&held"
let held = (v(xal.xota.cmc) - cmcs2)*1e3
echo "held_cmc_al_mv = $&held"
let held = ((v(bop) + v(bon))/2 - cm1a)*1e3
echo "held_cm_b_mv = $&held"
let held = (v(xb.xota.cmc) - cmca1)*1e3
echo "held_cmc_b_mv = $&held"
let held = ((v(brp) + v(brn))/2 - cm1a)*1e3
echo "held_cm_br_mv = $&held"
let held = (v(xbr.xota.cmc) - cmca1)*1e3
echo "held_cmc_br_mv = $&held"
let held = ((v(blp) + v(bln))/2 - cm2s)*1e3
echo "held_cm_bl_mv = $&held"
let held = (v(xbl.xota.cmc) - cmcs2)*1e3
echo "held_cmc_bl_mv = $&held"
let held = ((v(cop) + v(con))/2 - cm2a)*1e3
echo "held_cm_c_mv = $&held"
let held = (v(xc.xota.cmc) - cmca2)*1e3
echo "held_cmc_c_mv = $&held"
let held = ((v(crp) + v(crn))/2 - cm2a)*1e3
echo "held_cm_cr_mv = $&held"
let held = (v(xcr.xota.cmc) - cmca2)*1e3
echo "held_cmc_cr_mv = $&held"
let held = ((v(dop) + v(don))/2 - cm2a)*1e3
echo "held_cm_d_mv = $&held"
let held = (v(xd.xota.cmc) - cmca2)*1e3
echo "held_cmc_d_mv = $&held"
let held = ((v(drp) + v(drn))/2 - cm2a)*1e3
echo "held_cm_dr_mv = $&held"
let held = (v(xdr.xota.cmc) - cmca2)*1e3
echo "held_cmc_dr_mv = $&held"
let held = ((v(xe1.op) + v(xe1.on))/2 - cm1a)*1e3
echo "held_cm_e1_mv = $&held"
let held = ((v(xe2.op) + v(xe2.on))/2 - cm2a)*1e3
echo "held_cm_e2_mv = $&held"
let held = ((v(xe3.op) + v(xe3.on))/2 - cm1s)*1e3
echo "held_cm_e3_mv = $&held"

ac dec 40 1k 5g
set wr_singlescale
set wr_vecnames
let ta = -(v(xa.ftp) - v(xa.ftn))
let tb = -(v(xb.ftp) - v(xb.ftn))
let tc = -(v(xc.ftp) - v(xc.ftn))
let td = -(v(xd.ftp) - v(xd.ftn))
let te1 = -v(e1r)
let te2 = -v(e2r)
let te3 = -v(e3r)
let ta_re = real(ta)
let ta_im = imag(ta)
let tb_re = real(tb)
let tb_im = imag(tb)
let tc_re = real(tc)
let tc_im = imag(tc)
let td_re = real(td)
let td_im = imag(td)
let te1_re = real(te1)
let te1_im = imag(te1)
let te2_re = real(te2)
let te2_im = imag(te2)
let te3_re = real(te3)
let te3_im = imag(te3)
wrdata loopgain.txt ta_re ta_im tb_re tb_im tc_re tc_im td_re td_im
+ te1_re te1_im te2_re te2_im te3_re te3_im
.endc

.end

* ============================================================================
* stability_loops.sp: loop-gain instances, one configuration a section
* ============================================================================

* benches/stability.py runs each section on its own, with the common part
* and the held levels of stability_hold.sp as the parameters hcmca1 ...
* cm2s. Every source is DC: the instances need no transient.

.param cselt1=1 cselt0=0

.include ../cells/mdac.sp
.include ../cells/comparator.sp
.include backend_load.sp

vdda_ac vdda_ac 0 {vdd}
vddd_ac vddd_ac 0 {vddd}
von son 0 {vddd}
voff soff 0 0
vsp csp1 0 {cselp1*vddd}
vsp0 csp0 0 {cselp0*vddd}
vst cst1 0 {cselt1*vddd}
vst0 cst0 0 {cselt0*vddd}
vrefp_ac refp_ac 0 {vdd/2+0.4}
vrefn_ac refn_ac 0 {vdd/2-0.4}
vvcm_ac vcm_ac 0 {vdd/2}

* DC-only holds: 1 GH is a short for the operating point and open above 1 Hz
vhcmca1 hcmca1 0 {hcmca1}
vhcmcs1 hcmcs1 0 {hcmcs1}
vhcmca2 hcmca2 0 {hcmca2}
vhcmcs2 hcmcs2 0 {hcmcs2}
vhgate1 hgate1 0 {hgate1}
vhgate2 hgate2 0 {hgate2}
vhgin   hgin   0 {hgin}
vhsum   hsum   0 {hsum}

* Each configuration has the stage under test (CFT open, the loop broken
* between the Cf top plate and the summing node), a replica whose summing
* node loads the return node as the real one does, and the real next stage
* as the load. The replica's own Cf is isolated.
vinj inj 0 dc 0 ac 1

.subckt inject vcmi sump sumn inj
bp sump 0 v = v(vcmi) + 0.5*v(inj)
bn sumn 0 v = v(vcmi) - 0.5*v(inj)
.ends inject

.subckt hold node level
lh node level 1g
.ends hold

* The output common mode hangs on cmc with a gain of several hundred, so a
* fixed cmc puts the outputs near a rail. This DC-only servo moves cmc from
* its transient value until the output common mode sits at VCM. Its gain
* times the core's makes even 1 GH a path at 1 kHz, which reversed the
* common-mode loop gain, so its inductor is 1e15 H.
.subckt cmhold node outp outn level vcm
bservo src 0 v = v(level) + 10*((v(outp) + v(outn))/2 - v(vcm))
lh node src 1e15
.ends cmhold

* ---- A: stage 1, MDAC configuration (d = 0), pipeline CSEL
*                                                      TOP  OSH  CFT CFI CFO INA INB INC IND DPA DPB DPC DPD DNA DNB DNC DND
xa vdda_ac vddd_ac 0 vcm_ac vcm_ac aop aon refp_ac refn_ac vcm_ac iba csp1 csp0 soff son
+ soff soff soff soff son soff soff soff soff son son soff soff soff soff son son mdac
xar vdda_ac vddd_ac 0 vcm_ac vcm_ac arp arn refp_ac refn_ac vcm_ac ibar csp1 csp0 soff son
+ soff soff soff soff soff soff soff soff soff son son soff soff soff soff son son mdac
xal vdda_ac vddd_ac 0 aop aon alp aln refp_ac refn_ac vcm_ac ibal csp1 csp0 son soff
+ son son son son soff son son son son soff soff soff soff soff soff soff soff mdac
xac1 vddd_ac 0 aop aon refp_ac refn_ac vcm_ac son soff vddd_ac 0 ac1p ac1n comparator
xac2 vddd_ac 0 aop aon refp_ac refn_ac vcm_ac son soff 0 0 ac2p ac2n comparator
cwaop aop 0 50f
cwaon aon 0 50f
xai xa.vcmi xa.sump xa.sumn inj inject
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
iiba vdda_ac iba dc 10u
iibar vdda_ac ibar dc 10u
iibal vdda_ac ibal dc 10u

* starting guesses: outputs at VCM, cmc near its transient level
.nodeset v(aop)={vdd/2}
.nodeset v(aon)={vdd/2}
.nodeset v(arp)={vdd/2}
.nodeset v(arn)={vdd/2}
.nodeset v(alp)={vdd/2}
.nodeset v(aln)={vdd/2}
.nodeset v(xa.xota.cmc)={0.362*vdd}
.nodeset v(xar.xota.cmc)={0.362*vdd}
.nodeset v(xal.xota.cmc)={0.362*vdd}

* ---- B: stage 1, integrator configuration (y = +1), test CSEL
xb vdda_ac vddd_ac 0 vcm_ac vcm_ac bop bon refp_ac refn_ac vcm_ac ibb cst1 cst0 soff son
+ soff soff soff soff son soff soff soff soff son soff soff soff soff soff soff soff mdac
xbr vdda_ac vddd_ac 0 vcm_ac vcm_ac brp brn refp_ac refn_ac vcm_ac ibbr cst1 cst0 soff son
+ soff soff soff soff soff soff soff soff soff son soff soff soff soff soff soff soff mdac
xbl vdda_ac vddd_ac 0 bop bon blp bln refp_ac refn_ac vcm_ac ibbl cst1 cst0 son soff
+ son soff soff soff soff son son son son soff soff soff soff soff soff soff soff mdac
xbc1 vddd_ac 0 bop bon refp_ac refn_ac vcm_ac son soff vddd_ac 0 bc1p bc1n comparator
xbc2 vddd_ac 0 bop bon refp_ac refn_ac vcm_ac son soff 0 0 bc2p bc2n comparator
cwbop bop 0 50f
cwbon bon 0 50f
xbi xb.vcmi xb.sump xb.sumn inj inject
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
iibb vdda_ac ibb dc 10u
iibbr vdda_ac ibbr dc 10u
iibbl vdda_ac ibbl dc 10u

* starting guesses: outputs at VCM, cmc near its transient level
.nodeset v(bop)={vdd/2}
.nodeset v(bon)={vdd/2}
.nodeset v(brp)={vdd/2}
.nodeset v(brn)={vdd/2}
.nodeset v(blp)={vdd/2}
.nodeset v(bln)={vdd/2}
.nodeset v(xb.xota.cmc)={0.362*vdd}
.nodeset v(xbr.xota.cmc)={0.362*vdd}
.nodeset v(xbl.xota.cmc)={0.362*vdd}

* ---- C: stage 2, MDAC configuration (d = 0), pipeline CSEL
xc vdda_ac vddd_ac 0 vcm_ac vcm_ac cop con refp_ac refn_ac vcm_ac ibc csp1 csp0 soff son
+ soff soff soff soff son soff soff soff soff son son soff soff soff soff son son mdac
xcr vdda_ac vddd_ac 0 vcm_ac vcm_ac crp crn refp_ac refn_ac vcm_ac ibcr csp1 csp0 soff son
+ soff soff soff soff soff soff soff soff soff son son soff soff soff soff son son mdac
xcl 0 vddd_ac cop con vcm_ac backend_load
xcc1 vddd_ac 0 cop con refp_ac refn_ac vcm_ac son soff vddd_ac 0 cc1p cc1n comparator
xcc2 vddd_ac 0 cop con refp_ac refn_ac vcm_ac son soff 0 0 cc2p cc2n comparator
cwcop cop 0 30f
cwcon con 0 30f
xci xc.vcmi xc.sump xc.sumn inj inject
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
iibc vdda_ac ibc dc 10u
iibcr vdda_ac ibcr dc 10u

* starting guesses: outputs at VCM, cmc near its transient level
.nodeset v(cop)={vdd/2}
.nodeset v(con)={vdd/2}
.nodeset v(crp)={vdd/2}
.nodeset v(crn)={vdd/2}
.nodeset v(xc.xota.cmc)={0.362*vdd}
.nodeset v(xcr.xota.cmc)={0.362*vdd}

* ---- D: stage 2, integrator configuration (y = +1), test CSEL
xd vdda_ac vddd_ac 0 vcm_ac vcm_ac dop don refp_ac refn_ac vcm_ac ibd cst1 cst0 soff son
+ soff soff soff soff son soff soff soff soff son son son soff soff soff soff son mdac
xdr vdda_ac vddd_ac 0 vcm_ac vcm_ac drp drn refp_ac refn_ac vcm_ac ibdr cst1 cst0 soff son
+ soff soff soff soff soff soff soff soff soff son son son soff soff soff soff son mdac
xdl 0 vddd_ac dop don vcm_ac backend_load
xdc1 vddd_ac 0 dop don refp_ac refn_ac vcm_ac son soff vddd_ac vddd_ac dc1p dc1n comparator
xdc2 vddd_ac 0 dop don refp_ac refn_ac vcm_ac son soff 0 0 dc2p dc2n comparator
cwdop dop 0 30f
cwdon don 0 30f
xdi xd.vcmi xd.sump xd.sumn inj inject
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
iibd vdda_ac ibd dc 10u
iibdr vdda_ac ibdr dc 10u

* starting guesses: outputs at VCM, cmc near its transient level
.nodeset v(dop)={vdd/2}
.nodeset v(don)={vdd/2}
.nodeset v(drp)={vdd/2}
.nodeset v(drn)={vdd/2}
.nodeset v(xd.xota.cmc)={0.362*vdd}
.nodeset v(xdr.xota.cmc)={0.362*vdd}

* ---- E: common-mode loops, broken at cmc between the CMFB and the core
* A dummy core loads the return node with the core's own cmc input. The
* outputs carry the amplify load of stage 1 (2.14 pF) or stage 2 (1.5 pF),
* or the sampling-phase load (0.1 pF) with the refresh capacitors shared.
vinjcm injcm 0 dc 0 ac 1

.subckt cm_loop vdda vss vcm hold injcm cms cma csel1 csel0 ret
+ params: cload=1p
xcore vdda vss vi vi op on vi ib csel1 csel0 cms cin vb ota_core
bservo sv0 0 v = v(hold) + 10*((v(op) + v(on))/2 - v(vcm))
lservo sv0 sv 1g
csv sv 0 1
bin cin 0 v = v(sv) + v(injcm)
xcmfb vdda vss op on vcm cms cma ret vb ota_cmfb
xdummy vdda vss vd vd dp dn vd ibd csel1 csel0 cms ret vbd ota_core
xret ret dp dn hold vcm cmhold
ib vdda ib dc 10u
ibd vdda ibd dc 10u
cop op 0 {cload}
con on 0 {cload}
cdp dp 0 {cload}
cdn dn 0 {cload}
.ends cm_loop

xe1 vdda_ac 0 vcm_ac hcmca1 injcm soff son csp1 csp0 e1r cm_loop cload=2.14p
xe2 vdda_ac 0 vcm_ac hcmca2 injcm soff son csp1 csp0 e2r cm_loop cload=1.5p
xe3 vdda_ac 0 vcm_ac hcmcs1 injcm son soff csp1 csp0 e3r cm_loop cload=0.1p

* starting guesses: outputs at VCM, cmc near its transient level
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
.nodeset v(e1r)={0.362*vdd}
.nodeset v(e2r)={0.362*vdd}
.nodeset v(e3r)={0.362*vdd}

BAOS offset: stage-1 residue at zero input

.include ../cells/frontend.sp
.include rig.sp

* hand-run defaults; the corner sets its own
.param vdd=1.8 vddd=1.8
.param cselp1=0 cselp0=1

vdda vddas 0 pwl(0 0 50n {vdd})
rvdda vddas vdda 0.5
cvdda vdda 0 2n
vddd vddds 0 pwl(0 0 50n {vddd})
rvddd vddds vddd 0.5
cvddd vddd 0 2n

* both inputs at VCM, so d = 0 and the residue is twice the offset
rinp vcm vinp 100
rinn vcm vinn 100
vrst rsts 0 pwl(0 0 150n 0 150.2n {vddd})
rrst rsts rst_n 100
vten test_en 0 0
vcs1 csel1 0 {cselp1*vddd}
vcs0 csel0 0 {cselp0*vddd}

xdut vdda vddd 0 vinp vinn vcm refp refn ibias1 ibias2 clk rst_n test_en
+ csel1 csel0 resp resn d1h d1l d2h d2l d3h d3l bit test_on frontend

.tran 0.1n 1.2u 0 10n

.meas tran r1p avg v(xdut.r1p) from=1099n to=1099.5n
.meas tran r1n avg v(xdut.r1n) from=1099n to=1099.5n
.meas tran offset_mv param='(r1p-r1n)/2*1e3'

.control
save v(xdut.r1p) v(xdut.r1n)
run
.endc

.end

BAOS stability holds: operating stage pair for the loop-gain holds

* ============================================================================
* stability_hold.sp: stage pair whose levels hold the loop-gain instances
* ============================================================================

.param vdd=1.8 vddd=1.8

.include supplies.sp

* Pipeline mode at zero input. Its node voltages at the end of each phase
* of cycle 9 hold the floating nodes of the loop-gain instances.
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

* phase 1 of cycle 9 ends at 949 ns, phase 2 at 999 ns
.tran 0.1n 1u 0 10n

.control
set num_threads=1
save v(xs1.xota.cmc) v(xs2.xota.cmc) v(xs1.xsw.xcfop.gate) v(xs2.xsw.xcfop.gate)
+ v(xs2.xsw.xinap.gate) v(xs1.sump) v(r1p) v(r1n) v(resp) v(resn)
run
meas tran hcmca1 find v(xs1.xota.cmc) at=998.8n
meas tran hcmca2 find v(xs2.xota.cmc) at=948.8n
meas tran hcmcs2 find v(xs2.xota.cmc) at=998.8n
meas tran hcmcs1 find v(xs1.xota.cmc) at=948.8n
meas tran hgate1 find v(xs1.xsw.xcfop.gate) at=998.8n
meas tran hgate2 find v(xs2.xsw.xcfop.gate) at=948.8n
meas tran hgin find v(xs2.xsw.xinap.gate) at=998.8n
meas tran hsum find v(xs1.sump) at=998.8n
meas tran r1pa find v(r1p) at=998.8n
meas tran r1na find v(r1n) at=998.8n
meas tran r1ps find v(r1p) at=948.8n
meas tran r1ns find v(r1n) at=948.8n
meas tran r2pa find v(resp) at=948.8n
meas tran r2na find v(resn) at=948.8n
meas tran r2ps find v(resp) at=998.8n
meas tran r2ns find v(resn) at=998.8n
let cm1a = (r1pa + r1na)/2
let cm1s = (r1ps + r1ns)/2
let cm2a = (r2pa + r2na)/2
let cm2s = (r2ps + r2ns)/2
echo "hold hcmca1 = $&hcmca1"
echo "hold hcmca2 = $&hcmca2"
echo "hold hcmcs1 = $&hcmcs1"
echo "hold hcmcs2 = $&hcmcs2"
echo "hold hgate1 = $&hgate1"
echo "hold hgate2 = $&hgate2"
echo "hold hgin = $&hgin"
echo "hold hsum = $&hsum"
echo "hold cm1a = $&cm1a"
echo "hold cm1s = $&cm1s"
echo "hold cm2a = $&cm2a"
echo "hold cm2s = $&cm2s"
quit
.endc

.end

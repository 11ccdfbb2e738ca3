switches_timing: turn-on and turn-off of the bootstrapped switch at three inputs

* ============================================================================
* switches_timing.sp: bootstrapped switch edges and gate drive
* ============================================================================

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../cells/mdac_switches.sp
.temp 27

.param vdd=1.8 vcm={vdd/2} swing=0.52

* ----------------------------------------------------------------------------
* Supply, control and driven side
* ----------------------------------------------------------------------------

vdd vddd 0 {vdd}
vpw vddpre 0 {vdd}
vhalf half 0 {vdd/2}

* CTRL high 10 to 50 ns of every 100 ns cycle
vctl ctl_s 0 pulse(0 {vdd} 9.9n 0.2n 0.2n 39.8n 100n)
rctl ctl_s ctrl 100

* A steps through VCM - 0.52, VCM and VCM + 0.52 while the switch is off
vin a_s 0 pwl(0 {vcm-swing} 70n {vcm-swing} 71n {vcm} 170n {vcm} 171n {vcm+swing})
rin a_s a 100

* a second switch presets B 0.52 V and then 1.04 V away from A, as the Cf
* bottom plate is when CFI or CFO closes
vb b_s 0 pwl(0 {vcm+swing} 70n {vcm+swing} 71n {vcm-swing} 170n {vcm-swing} 171n {vcm-swing})
xpre vddpre 0 pre b_s b bootstrap_switch
vpre pre_s 0 pulse(0 {vdd} 60.9n 0.2n 0.2n 8n 100n)
rpre pre_s pre 100

* ----------------------------------------------------------------------------
* Switch under test, CFI load
* ----------------------------------------------------------------------------

xdut vddd 0 ctrl a b bootstrap_switch
cload b 0 600f

.control
set num_threads=1
save v(vddd) v(ctrl) v(a) v(b) v(xdut.gate) v(xdut.top) v(xdut.bottom) v(xdut.lift) v(half) i(vdd)
tran 0.01n 300n
let vgs = v(xdut.gate) - v(a)
let k = 0
while k < 3
  let t0 = k * 100n + 9n
  let t1 = k * 100n + 49n
  let t2 = k * 100n + 60n
  meas tran vdrive find vgs at=$&t1
  let level = 0.9 * vdrive
  meas tran ctlup when v(ctrl)=v(half) rise=1 from=$&t0
  meas tran gateup when vgs=$&level rise=1 from=$&t0
  meas tran ctldn when v(ctrl)=v(half) fall=1 from=$&t1
  meas tran gatedn when vgs=0.3 fall=1 from=$&t1
  meas tran gmax max v(xdut.gate) from=$&t0 to=$&t2
  let ton = 1e9 * (gateup - ctlup)
  let toff = 1e9 * (gatedn - ctldn)
  echo cycle $&k drive_V $&vdrive ton_ns $&ton toff_ns $&toff gate_max_V $&gmax
  let k = k + 1
end
* worst device pairs, found by a sweep over every pair of the cell
let gate_bottom = v(xdut.gate) - v(xdut.bottom)
let ctrl_bottom = v(ctrl) - v(xdut.bottom)
let vdd_lift    = v(vddd) - v(xdut.lift)
let gate_top    = v(xdut.gate) - v(xdut.top)
meas tran stress_gate_bottom max gate_bottom from=5n
meas tran stress_ctrl_bottom max ctrl_bottom from=5n
meas tran stress_vdd_lift    max vdd_lift    from=5n
meas tran stress_gate_top    max gate_top    from=5n
meas tran idd avg i(vdd) from=100n to=300n
let idd_uA = -1e6 * idd
echo supply_current_uA_at_10MHz $&idd_uA
.endc
.end

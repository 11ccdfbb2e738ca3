* ============================================================================
* pins.sp: clock source and digital loads of the front end
* ============================================================================

* ----------------------------------------------------------------------------
* Clock, 10 MHz, high is phase 1
* ----------------------------------------------------------------------------

* clock_pulses = 0 runs the clock to the end of the run
.param clock_pulses=0
vclk clks 0 pulse(0 {vddd} 0 0.2n 0.2n 49.8n 100n {clock_pulses})
rclk clks clk 100

* digital outputs into the core's gates
cd1h d1h 0 10f
cd1l d1l 0 10f
cd2h d2h 0 10f
cd2l d2l 0 10f
cd3h d3h 0 10f
cd3l d3l 0 10f
cbit bit 0 10f
ctest test_on 0 10f

BAOS decimator: d_cosim run on a fixed bitstream

* ============================================================================
* cosim_check.sp: the decimator through d_cosim on a fixed bitstream
* ============================================================================

* ----------------------------------------------------------------------------
* Sources
* ----------------------------------------------------------------------------

* BIT moves 5 ns after each rising CLK edge, as clkgen's y register does,
* and repeats a 9-bit pattern with six ones.
vclk  clk      0  PULSE(0 1.8 0 1n 1n 49n 100n)
vrst  rst_n    0  PWL(0 0 150n 0 151n 1.8)
vton  test_on  0  PWL(0 0 305n 0 306n 1.8)
vbit  bit      0  PWL(0 0 5n 0 6n 1.8 205n 1.8 206n 0 305n 0 306n 1.8 405n 1.8 406n 0 505n 0
+                     506n 1.8 805n 1.8 806n 0 905n 0) r=5n

* ----------------------------------------------------------------------------
* Decimator
* ----------------------------------------------------------------------------

* Equal bridge thresholds, since a band between them passes each edge
* through an unknown level and the RTL then sees two rising edges.
adec_in   [clk rst_n test_on bit]  [d_clk d_rst_n d_test_on d_bit]  decimator_adc
adec      [d_clk d_rst_n d_test_on d_bit]  [d_test_out]  null  decimator_vlog
adec_out  [d_test_out]  [test_out]  decimator_dac

.model decimator_adc   adc_bridge  in_low=0.9 in_high=0.9
.model decimator_vlog  d_cosim     simulation="ivlng" sim_args=["decimator_cosim.vvp"]
.model decimator_dac   dac_bridge  out_low=0 out_high=1.8

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.control
tran 1n 17u
set wr_singlescale
set wr_vecnames
wrdata cosim.txt clk bit test_on test_out
.endc

.end

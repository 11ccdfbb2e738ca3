// ============================================================================
// decimator_cosim.sv: decimator wrapper for ngspice d_cosim
// ============================================================================

`timescale 1ns/1ps

// d_cosim lists a vector port MSB first, so the instance's input list reads
// CLK, RST_N, TEST_ON, BIT.
module decimator_cosim (
    input  logic [3:0] in,
    output logic [0:0] out
);

    decimator core (
        .CLK      (in[3]),
        .RST_N    (in[2]),
        .TEST_ON  (in[1]),
        .BIT      (in[0]),
        .TEST_OUT (out[0])
    );

endmodule

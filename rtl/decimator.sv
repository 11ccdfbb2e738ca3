// ============================================================================
// decimator.sv: sinc2 decimator by 128 with a serial word
// ============================================================================

module decimator (
    input  logic CLK,
    input  logic RST_N,
    input  logic TEST_ON,
    input  logic BIT,
    output logic TEST_OUT
);

    localparam int SETTLE_BITS = 12;
    localparam int FRAME_BITS  = 128;
    localparam int WORD_BITS   = 13;
    localparam int SERIAL_BITS = WORD_BITS + 2;

    logic                   framing;
    logic [6:0]             count;
    logic [WORD_BITS-1:0]   sum;
    logic [SERIAL_BITS-1:0] serial;

    // ------------------------------------------------------------------------
    // Triangular weight
    // ------------------------------------------------------------------------

    // Bits 0 to 63 weigh count + 1 and bits 64 to 127 weigh 127 - count,
    // which is the low six bits of the count inverted.
    logic [6:0]           weight;
    logic [WORD_BITS-1:0] total;

    assign weight = count[6] ? {1'b0, ~count[5:0]} : {1'b0, count[5:0]} + 7'd1;
    assign total  = sum + (BIT ? WORD_BITS'(weight) : '0);

    // ------------------------------------------------------------------------
    // Frame counter, accumulator and serial word
    // ------------------------------------------------------------------------

    // Every register moves on the falling edge, half a cycle after TEST_ON
    // and BIT leave clkgen's rising-edge registers. RST_N is released without
    // a synchroniser. That is safe because clkgen holds TEST_ON low until the
    // second rising edge after reset, and a low TEST_ON reloads every reset
    // value.
    always_ff @(negedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            framing <= 1'b0;
            count   <= '0;
            sum     <= '0;
            serial  <= '0;
        end else if (!TEST_ON) begin
            framing <= 1'b0;
            count   <= '0;
            sum     <= '0;
            serial  <= '0;
        end else if (!framing) begin
            framing <= count == 7'(SETTLE_BITS - 1);
            count   <= count == 7'(SETTLE_BITS - 1) ? '0 : count + 7'd1;
        end else if (count == 7'(FRAME_BITS - 1)) begin
            count   <= '0;
            sum     <= '0;
            serial  <= {1'b1, total, ~^total};
        end else begin
            count   <= count + 7'd1;
            sum     <= total;
            serial  <= serial << 1;
        end
    end

    assign TEST_OUT = serial[SERIAL_BITS-1];

endmodule

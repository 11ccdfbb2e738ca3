// ============================================================================
// decimator_tb.sv: self-checking bench of the decimator
// ============================================================================

`timescale 1ns/1ps

module decimator_tb;

    localparam int WORD_BITS = 13;
    localparam int MAX_WORDS = 1024;
    localparam int SHOWN     = 20;

    logic CLK     = 1'b0;
    logic RST_N   = 1'b1;
    logic TEST_ON = 1'b0;
    logic BIT     = 1'b0;
    logic TEST_OUT;

    decimator dut (
        .CLK      (CLK),
        .RST_N    (RST_N),
        .TEST_ON  (TEST_ON),
        .BIT      (BIT),
        .TEST_OUT (TEST_OUT)
    );

    always #50 CLK = ~CLK;

    // ------------------------------------------------------------------------
    // Unknown outputs
    // ------------------------------------------------------------------------

    // Counting starts once RST_N has fallen, since every register is unknown
    // until the first reset edge.
    logic armed = 1'b0;
    int   unknown_outputs = 0;

    always @(negedge RST_N) armed <= 1'b1;

    always @(posedge CLK or negedge CLK or posedge RST_N or negedge RST_N)
        if (armed && $isunknown(TEST_OUT)) unknown_outputs++;

    // ------------------------------------------------------------------------
    // Expected words
    // ------------------------------------------------------------------------

    int expected_words [MAX_WORDS];
    int word_count = 0;

    task automatic read_words(input string path);
        int stream, value;
        stream = $fopen(path, "r");
        if (stream == 0) $fatal(1, "cannot open %s", path);
        while ($fscanf(stream, "%d\n", value) == 1) begin
            if (word_count == MAX_WORDS) $fatal(1, "more than %0d words in %s", MAX_WORDS, path);
            expected_words[word_count] = value;
            word_count++;
        end
        $fclose(stream);
    endtask

    // ------------------------------------------------------------------------
    // Stimulus, level checks and word receiver
    // ------------------------------------------------------------------------

    int                   checks   = 0;
    int                   failures = 0;
    int                   cycles   = 0;
    int                   received = 0;
    int                   slot     = 0;
    logic [WORD_BITS-1:0] shifted  = '0;

    task automatic fail(input string message);
        failures++;
        if (failures <= SHOWN) $display("mismatch: %s", message);
    endtask

    task automatic receive(input logic level, input logic abort);
        if (abort) begin
            slot = 0;
        end else if (slot == 0) begin
            if (level) slot = 1;
        end else if (slot <= WORD_BITS) begin
            shifted = {shifted[WORD_BITS-2:0], level};
            slot++;
        end else begin
            slot = 0;
            checks++;
            if (received >= word_count)
                fail($sformatf("cycle %0d word %0d sent past the %0d expected", cycles, shifted, word_count));
            else if (int'(shifted) != expected_words[received])
                fail($sformatf("cycle %0d word %0d, expected %0d", cycles, shifted, expected_words[received]));
            checks++;
            if (^{shifted, level} !== 1'b1)
                fail($sformatf("cycle %0d word %0d with even parity", cycles, shifted));
            received++;
        end
    endtask

    initial begin
        string vectors, words;
        int    stream, fields;
        int    rst_n, test_on, bit_in, pulse, expected;

        if (!$value$plusargs("vectors=%s", vectors)) $fatal(1, "no +vectors= file");
        if (!$value$plusargs("words=%s", words)) $fatal(1, "no +words= file");
        read_words(words);
        stream = $fopen(vectors, "r");
        if (stream == 0) $fatal(1, "cannot open %s", vectors);

        // Each row is one cycle. Inputs move 5 ns after the rising edge, a
        // pulse lasts from 60 to 80 ns, and TEST_OUT is read at 95 ns.
        forever begin
            fields = $fscanf(stream, "%d %d %d %d %d\n", rst_n, test_on, bit_in, pulse, expected);
            if (fields != 5) break;
            if ($isunknown({rst_n, test_on, bit_in, pulse, expected}) ||
                (rst_n | test_on | bit_in | expected) > 1 || pulse > 2)
                $fatal(1, "row %0d of %s is garbled", cycles + 1, vectors);

            @(posedge CLK);
            #5;
            RST_N   = rst_n[0];
            TEST_ON = test_on[0];
            BIT     = bit_in[0];

            #55;
            if (pulse == 1) TEST_ON = ~TEST_ON;
            if (pulse == 2) RST_N = 1'b0;
            #20;
            if (pulse == 1) TEST_ON = ~TEST_ON;
            if (pulse == 2) RST_N = 1'b1;
            #15;

            checks++;
            if (TEST_OUT !== expected[0])
                fail($sformatf("cycle %0d TEST_OUT %b, expected %0d", cycles, TEST_OUT, expected));
            receive(TEST_OUT, rst_n == 0 || test_on == 0 || pulse == 2);
            cycles++;
        end
        if (fields != -1) $fatal(1, "row %0d of %s is garbled", cycles + 1, vectors);
        $fclose(stream);

        checks++;
        if (received != word_count)
            fail($sformatf("%0d words received, %0d expected", received, word_count));

        @(posedge CLK);
        $display("summary: cycles %0d words %0d checks %0d failures %0d unknown_outputs %0d",
                 cycles, received, checks, failures, unknown_outputs);
        $finish;
    end

endmodule

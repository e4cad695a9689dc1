// Known answers for pumdq_prbs
`timescale 1ps/1ps
module prbs_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        gen_advance = 1'b0;
    logic [15:0] gen_word;
    logic        chk_valid = 1'b0;
    logic        chk_first = 1'b0;
    logic        chk_last = 1'b0;
    logic        chk_known = 1'b0;
    logic        chk_train = 1'b0;
    logic [6:0]  train_seed = 7'h7F;
    logic [15:0] known_word = 16'h0F35;
    logic [15:0] chk_word = 16'd0;
    logic        run_done;
    logic [15:0] run_errors;
    logic [15:0] run_checked;
    logic [2:0]  run_offset;

    pumdq_prbs dut (.*);

    always #1000 clk = ~clk;

    // first words of PRBS7 from state 0x7F, bit 0 first (as the Python reference gives them)
    localparam logic [63:0] EXPECTED = 64'h70be_5734_4f14_3040;

    int failures = 0;
    logic [15:0] words [10];

    task automatic check(input string name, input int value, input int expected);
        if (value != expected) begin
            $display("FAIL %s: %0d, expected %0d", name, value, expected);
            failures++;
        end
    endtask

    // one run of ten words, with an optional flipped bit
    task automatic run(input int flip_word, input int flip_bit, input logic known);
        for (int w = 0; w < 10; w++) begin
            @(negedge clk);
            chk_valid = 1'b1;
            chk_first = (w == 0);
            chk_last  = (w == 9);
            chk_known = known;
            chk_word  = known ? known_word : words[w];
            if (w == flip_word) chk_word[flip_bit] = ~chk_word[flip_bit];
        end
        @(negedge clk);
        chk_valid = 1'b0;
        chk_last  = 1'b0;
    endtask

    // a training burst: zeros before data bit 0 at stream bit offset, then PRBS7 from seed,
    // x^7 + x^6 + 1 stepped here bit by bit; data bit k of 0 to 6 goes out inverted where flips[k]
    task automatic train_run(input logic [6:0] seed, input int offset, input logic [6:0] flips);
        logic [6:0] state;
        logic [159:0] bits;
        state = seed;
        bits = '0;
        for (int k = 0; k < 160 - offset; k++) begin
            state = {state[5:0], state[6] ^ state[5]};
            bits[offset + k] = state[0] ^ (k < 7 && flips[k]);
        end
        train_seed = seed;
        chk_train  = 1'b1;
        for (int w = 0; w < 10; w++) words[w] = bits[16*w +: 16];
        run(-1, 0, 1'b0);
        chk_train = 1'b0;
    endtask

    initial begin
        #100 rst_n = 1'b0;
        #2000 rst_n = 1'b1;

        // generator
        for (int w = 0; w < 10; w++) begin
            @(negedge clk) gen_advance = 1'b1;
            @(posedge clk) #1 words[w] = gen_word;
        end
        @(negedge clk) gen_advance = 1'b0;
        for (int w = 0; w < 4; w++) check($sformatf("generator word %0d", w), words[w], EXPECTED[16*w +: 16]);

        // clean run: 160 bits less the 7 seed bits
        run(-1, 0, 1'b0);
        check("clean errors", run_errors, 0);
        check("clean checked", run_checked, 153);

        // one flipped bit is seen as itself and as both of its taps
        run(4, 3, 1'b0);
        check("one flip errors", run_errors, 3);
        check("one flip checked", run_checked, 153);

        // a flip inside the seed bits is masked but still feeds the taps
        run(0, 2, 1'b0);
        check("seed flip errors", run_errors, 2);

        // a line stuck at 0 fails every checked bit
        for (int w = 0; w < 10; w++) words[w] = 16'h0000;
        run(-1, 0, 1'b0);
        check("stuck at 0 errors", run_errors, 153);
        check("stuck at 0 checked", run_checked, 153);

        // known word: every bit checked, a flip is one error
        run(-1, 0, 1'b1);
        check("known errors", run_errors, 0);
        check("known checked", run_checked, 160);
        run(7, 15, 1'b1);
        check("known flip errors", run_errors, 1);

        // training compare: data bit 0 found at its offset, every delivered bit checked
        train_run(7'h7F, 3, 7'h00);
        check("train errors", run_errors, 0);
        check("train checked", run_checked, 157);
        check("train offset", run_offset, 3);
        train_run(7'h15, 0, 7'h00);
        check("train seed 15 errors", run_errors, 0);
        check("train seed 15 checked", run_checked, 160);
        check("train seed 15 offset", run_offset, 0);
        train_run(7'h4A, 7, 7'h00);
        check("train offset 7 errors", run_errors, 0);
        check("train offset 7", run_offset, 7);

        // a wrong seed, or bits 0 to 6 inverted, fails at every offset
        train_seed = 7'h15;
        chk_train  = 1'b1;
        run(-1, 0, 1'b0);
        chk_train  = 1'b0;
        if (run_errors == 0) begin
            $display("FAIL train wrong seed: no errors");
            failures++;
        end
        train_run(7'h7F, 3, 7'h7F);
        if (run_errors == 0) begin
            $display("FAIL train first bits inverted: no errors");
            failures++;
        end
        train_run(7'h7F, 3, 7'h04);
        check("train one first bit errors", run_errors, 1);
        check("train one first bit offset", run_offset, 3);

        // a line stuck at 0 fails in training too
        for (int w = 0; w < 10; w++) words[w] = 16'h0000;
        chk_train = 1'b1;
        run(-1, 0, 1'b0);
        chk_train = 1'b0;
        if (run_errors < 100) begin
            $display("FAIL train stuck at 0: %0d errors", run_errors);
            failures++;
        end

        if (failures == 0) $display("prbs self-check passed");
        else               $display("prbs self-check failed: %0d", failures);
        $finish;
    end

endmodule

// Known answers for pumdq_prbs
`timescale 1ps/1ps
module prbs_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        gen_advance = 1'b0;
    logic [15:0] gen_word;
    logic [1:0]  chk_valid = 2'b00;
    logic [1:0]  chk_first = 2'b00;
    logic [1:0]  chk_last = 2'b00;
    logic        chk_known = 1'b0;
    logic        chk_train = 1'b0;
    logic [1:0]  train_select = 2'b01;
    logic [6:0]  train_seed = 7'h7F;
    logic [15:0] known_word = 16'h0F35;
    logic [31:0] chk_word = 32'd0;
    logic [1:0]  run_done;
    logic [31:0] run_all_errors;
    logic [31:0] run_all_checked;
    logic [5:0]  run_all_offset;

    // the byte under test, and its results
    int          byte_index = 0;
    logic [15:0] run_errors;
    logic [15:0] run_checked;
    logic [2:0]  run_offset;
    assign run_errors  = run_all_errors[16*byte_index +: 16];
    assign run_checked = run_all_checked[16*byte_index +: 16];
    assign run_offset  = run_all_offset[3*byte_index +: 3];

    pumdq_prbs #(.BYTES(2)) dut (.*, .run_errors(run_all_errors), .run_checked(run_all_checked),
                                 .run_offset(run_all_offset));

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

    // one run of ten words on the byte under test, with an optional flipped bit; the other byte
    // carries all ones, which fails every offset
    task automatic run(input int flip_word, input int flip_bit, input logic known);
        int done = 0;
        for (int w = 0; w < 10; w++) begin
            @(negedge clk);
            chk_valid = 2'b11;
            chk_first = {2{w == 0}};
            chk_last  = {2{w == 9}};
            chk_known = known;
            chk_word  = '1;
            chk_word[16*byte_index +: 16] = known ? known_word : words[w];
            if (w == flip_word) chk_word[16*byte_index + flip_bit] = ~chk_word[16*byte_index + flip_bit];
        end
        @(negedge clk);
        chk_valid = 2'b00;
        chk_last  = 2'b00;
        for (int k = 0; k < 4 && !done; k++) begin
            @(posedge clk) #1;
            if (run_done[byte_index]) done = k + 1;
        end
        if (done != 1) begin
            $display("FAIL run_done of byte %0d %0d clocks after the last word's first clock", byte_index, done);
            failures++;
        end
        @(negedge clk);
    endtask

    // a training burst: zeros before data bit 0 at stream bit offset, then PRBS7 from seed,
    // x^7 + x^6 + 1 stepped here bit by bit; data bit k of 0 to 6 goes out inverted where flips[k]
    task automatic train_run_on(input logic [6:0] seed, input int offset, input logic [6:0] flips,
                                input logic [1:0] select);
        logic [6:0] state;
        logic [159:0] bits;
        state = seed;
        bits = '0;
        for (int k = 0; k < 160 - offset; k++) begin
            state = {state[5:0], state[6] ^ state[5]};
            bits[offset + k] = state[0] ^ (k < 7 && flips[k]);
        end
        train_seed   = seed;
        chk_train    = 1'b1;
        train_select = select;
        @(negedge clk);
        for (int w = 0; w < 10; w++) words[w] = bits[16*w +: 16];
        run(-1, 0, 1'b0);
        chk_train = 1'b0;
    endtask

    task automatic train_run(input logic [6:0] seed, input int offset, input logic [6:0] flips);
        train_run_on(seed, offset, flips, 2'(1 << byte_index));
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

        // one offset compare serves the byte that train_select names
        byte_index = 1;
        train_run(7'h4A, 5, 7'h00);
        check("byte 1 train errors", run_errors, 0);
        check("byte 1 train checked", run_checked, 155);
        check("byte 1 train offset", run_offset, 5);
        train_run_on(7'h4A, 5, 7'h00, 2'b01);
        check("byte 1 unselected offset", run_offset, 0);
        if (run_errors == 0) begin
            $display("FAIL byte 1 unselected: no errors");
            failures++;
        end
        byte_index = 0;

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

// PRBS7 generator and self-synchronising checker, 16 bits a word, bit 0 oldest.
// The generator is a Fibonacci register (x^7 + x^6 + 1) started from all ones, so its first
// word opens with six zeros and a one. The checker predicts every received bit from the seven
// received before it, b[k] = b[k-6] xor b[k-7], so it needs no alignment with the sender: it
// seeds on the first 7 bits of a run, masks them, and counts errors and checked bits until the
// run's last word, where it latches the totals. A known-word run compares every bit instead.
module pumdq_prbs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        gen_advance,
    output logic [15:0] gen_word,

    input  logic        chk_valid,
    input  logic        chk_first,
    input  logic        chk_last,
    input  logic        chk_known,
    input  logic [15:0] known_word,
    input  logic [15:0] chk_word,
    output logic        run_done,
    output logic [15:0] run_errors,
    output logic [15:0] run_checked
);

    // generator
    logic [6:0] gen_state;

    function automatic logic [22:0] prbs_step16(input logic [6:0] state);
        logic [6:0]  s;
        logic [15:0] bits;
        s = state;
        for (int i = 0; i < 16; i++) begin
            bits[i] = s[6] ^ s[5];
            s = {s[5:0], bits[i]};
        end
        return {s, bits};
    endfunction

    logic [22:0] gen_next;
    assign gen_next = prbs_step16(gen_state);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            gen_state <= 7'h7F;
            gen_word  <= 16'h0000;
        end else if (gen_advance) begin
            gen_state <= gen_next[22:16];
            gen_word  <= gen_next[15:0];
        end
    end

    // checker history, bit j received 7 - j bits before this word
    logic [6:0]  history;
    logic [22:0] stream;
    logic [15:0] mismatch;
    logic [15:0] mask;
    logic [4:0]  word_errors;
    logic [4:0]  word_checked;
    logic [15:0] errors;
    logic [15:0] checked;

    assign stream = {chk_word, history};

    // Seven zeros in a row also count as an error. They satisfy the recurrence, so a line stuck
    // at 0 would otherwise pass, and PRBS7 never holds more than six.
    always_comb begin
        for (int i = 0; i < 16; i++)
            mismatch[i] = chk_known ? (chk_word[i] ^ known_word[i])
                                    : (stream[i + 7] ^ stream[i + 1] ^ stream[i])
                                      | (stream[i +: 7] == 7'd0);
        mask = (chk_first && !chk_known) ? 16'hFF80 : 16'hFFFF;
        word_errors = 5'd0;
        for (int i = 0; i < 16; i++)
            word_errors = word_errors + {4'd0, mismatch[i] & mask[i]};
        word_checked = (chk_first && !chk_known) ? 5'd9 : 5'd16;
    end

    function automatic logic [15:0] saturating_add(input logic [15:0] total, input logic [4:0] add);
        logic [16:0] sum;
        sum = {1'b0, total} + {12'd0, add};
        return sum[16] ? 16'hFFFF : sum[15:0];
    endfunction

    logic [15:0] errors_next;
    logic [15:0] checked_next;
    assign errors_next  = saturating_add(chk_first ? 16'd0 : errors, word_errors);
    assign checked_next = saturating_add(chk_first ? 16'd0 : checked, word_checked);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            history     <= 7'd0;
            errors      <= 16'd0;
            checked     <= 16'd0;
            run_done    <= 1'b0;
            run_errors  <= 16'd0;
            run_checked <= 16'd0;
        end else begin
            run_done <= 1'b0;
            if (chk_valid) begin
                history <= chk_word[15:9];
                errors  <= errors_next;
                checked <= checked_next;
                if (chk_last) begin
                    run_done    <= 1'b1;
                    run_errors  <= errors_next;
                    run_checked <= checked_next;
                end
            end
        end
    end

endmodule

// PRBS7 generator, training compare and self-synchronising checker, 16 bits a word, bit 0 oldest.
// The generator is a Fibonacci register (x^7 + x^6 + 1) started from all ones, so its first
// word opens with six zeros and a one. The checker predicts every received bit from the seven
// received before it, b[k] = b[k-6] xor b[k-7]. Outside training it needs no alignment with the
// sender, so it seeds on the first 7 bits of a run and masks them. A known-word run compares
// every bit instead.
//
// In training we compare each burst from data bit 0 with PRBS7 from train_seed, the sequence
// that the DRAM sends for a training read, with data bit 0 placed at each of stream bits 0 to 7
// at once. At offset o, stream bits o to 15 of the first word are compared with the sequence
// directly, and every later bit goes through the checker, which is the same test as a compare
// with the whole sequence: a bit that passes the recurrence is the sequence's bit when its 7
// predecessors are. Only the first word differs between offsets, so the offset with the fewest
// errors is chosen there (a wrong one fails about half its bits), and the checker counts the
// later words for it. That offset is data bit 0's place in the stream, the bit-slip.
module pumdq_prbs (
    input  logic        clk,
    input  logic        rst_n,

    input  logic        gen_advance,
    output logic [15:0] gen_word,

    input  logic        chk_valid,
    input  logic        chk_first,
    input  logic        chk_last,
    input  logic        chk_known,
    input  logic        chk_train,
    input  logic [6:0]  train_seed,
    input  logic [15:0] known_word,
    input  logic [15:0] chk_word,
    output logic        run_done,
    output logic [15:0] run_errors,
    output logic [15:0] run_checked,
    output logic [2:0]  run_offset
);

    localparam int OFFSETS = 8;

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

    function automatic logic [15:0] prbs_first_word(input logic [6:0] state);
        logic [6:0]  s;
        logic [15:0] bits;
        s = state;
        for (int i = 0; i < 16; i++) begin
            bits[i] = s[6] ^ s[5];
            s = {s[5:0], bits[i]};
        end
        return bits;
    endfunction

    // ones in a word, summed as a tree
    function automatic logic [4:0] ones(input logic [15:0] bits);
        logic [1:0] pairs [8];
        logic [2:0] quads [4];
        logic [3:0] octets [2];
        for (int k = 0; k < 8; k++) pairs[k] = {1'b0, bits[2*k]} + {1'b0, bits[2*k+1]};
        for (int k = 0; k < 4; k++) quads[k] = {1'b0, pairs[2*k]} + {1'b0, pairs[2*k+1]};
        for (int k = 0; k < 2; k++) octets[k] = {1'b0, quads[2*k]} + {1'b0, quads[2*k+1]};
        return {1'b0, octets[0]} + {1'b0, octets[1]};
    endfunction

    // generator
    logic [6:0]  gen_state;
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

    // checker, history bit j received 7 - j bits before this word
    logic [6:0]  history;
    logic [22:0] stream;
    logic [15:0] mismatch;
    logic [15:0] mask;
    logic [4:0]  word_errors;
    logic [4:0]  word_checked;
    logic [15:0] errors;
    logic [15:0] checked;
    logic [2:0]  offset;

    assign stream = {chk_word, history};

    // first word at each offset o: stream bits o to 15 against the sequence's first 16 - o bits
    logic [15:0] sequence_first_word;
    logic [4:0]  head [OFFSETS];
    logic [4:0]  best_head;
    logic [2:0]  best_offset;

    assign sequence_first_word = prbs_first_word(train_seed);

    function automatic logic [5*OFFSETS-1:0] heads(input logic [15:0] word,
                                                   input logic [15:0] sequence_word);
        logic [5*OFFSETS-1:0] result;
        for (int o = 0; o < OFFSETS; o++)
            result[5*o +: 5] = ones(((word >> o) ^ sequence_word) & (16'hFFFF >> o));
        return result;
    endfunction

    logic [5*OFFSETS-1:0] head_bits;
    assign head_bits = heads(chk_word, sequence_first_word);

    always_comb
        for (int o = 0; o < OFFSETS; o++) head[o] = head_bits[5*o +: 5];

    // fewest errors, the lowest offset on a tie
    always_comb begin
        best_head   = head[0];
        best_offset = 3'd0;
        for (int o = 1; o < OFFSETS; o++)
            if (head[o] < best_head) begin
                best_head   = head[o];
                best_offset = 3'(o);
            end
    end

    // Seven zeros in a row also count as an error. They satisfy the recurrence, so a line stuck
    // at 0 would otherwise pass, and PRBS7 never holds more than six.
    always_comb begin
        for (int i = 0; i < 16; i++)
            mismatch[i] = chk_known ? (chk_word[i] ^ known_word[i])
                                    : (stream[i + 7] ^ stream[i + 1] ^ stream[i])
                                      | (stream[i +: 7] == 7'd0);
    end

    always_comb begin
        mask = (chk_first && !chk_known) ? 16'hFF80 : 16'hFFFF;
        if (chk_first && chk_train) begin
            word_errors  = best_head;
            word_checked = 5'd16 - {2'd0, best_offset};
        end else begin
            word_errors  = ones(mismatch & mask);
            word_checked = (chk_first && !chk_known) ? 5'd9 : 5'd16;
        end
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
            offset      <= 3'd0;
            run_done    <= 1'b0;
            run_errors  <= 16'd0;
            run_checked <= 16'd0;
            run_offset  <= 3'd0;
        end else begin
            run_done <= 1'b0;
            if (chk_valid) begin
                history <= chk_word[15:9];
                errors  <= errors_next;
                checked <= checked_next;
                if (chk_first) offset <= chk_train ? best_offset : 3'd0;
                if (chk_last) begin
                    run_done    <= 1'b1;
                    run_errors  <= errors_next;
                    run_checked <= checked_next;
                    run_offset  <= chk_first ? (chk_train ? best_offset : 3'd0) : offset;
                end
            end
        end
    end

endmodule

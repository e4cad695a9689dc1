// PRBS7 generator, training compare and self-synchronising checkers, 16 bits a word, bit 0
// oldest. The generator is a Fibonacci register (x^7 + x^6 + 1) started from all ones, so its
// first word opens with six zeros and a one. Each byte's checker predicts every received bit
// from the seven received before it, b[k] = b[k-6] xor b[k-7]. Outside training it needs no
// alignment with the sender, so it seeds on the first 7 bits of a run and masks them. A
// known-word run compares every bit instead.
//
// In training we compare each burst from data bit 0 with PRBS7 from train_seed, the sequence
// that the DRAM sends for a training read, with data bit 0 placed at each of stream bits 0 to 7
// at once. At offset o, stream bits o to 15 of the first word are compared with the sequence
// directly, and every later bit goes through the checker, which is the same test as a compare
// with the whole sequence: a bit that passes the recurrence is the sequence's bit when its 7
// predecessors are. Only the first word differs between offsets, so the offset with the fewest
// errors is chosen there (a wrong one fails about half its bits), and the checker counts the
// later words for it. That offset is data bit 0's place in the stream, the bit-slip.
//
// The bytes train one after the other, so one offset compare serves both, on the word of the
// byte that train_select names. Every word takes two clocks: the first registers the checker's
// count and the eight offset counts, the second takes their minimum and adds into the run.
module pumdq_prbs #(
    parameter int BYTES = 2
) (
    input  logic                 clk,
    input  logic                 rst_n,

    input  logic                 gen_advance,
    output logic [15:0]          gen_word,

    input  logic [BYTES-1:0]     chk_valid,
    input  logic [BYTES-1:0]     chk_first,
    input  logic [BYTES-1:0]     chk_last,
    input  logic [16*BYTES-1:0]  chk_word,
    input  logic                 chk_known,
    input  logic                 chk_train,
    input  logic [BYTES-1:0]     train_select,
    input  logic [6:0]           train_seed,
    input  logic [15:0]          known_word,
    output logic [BYTES-1:0]     run_done,
    output logic [16*BYTES-1:0]  run_errors,
    output logic [16*BYTES-1:0]  run_checked,
    output logic [3*BYTES-1:0]   run_offset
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

    function automatic logic [15:0] saturating_add(input logic [15:0] total, input logic [4:0] add);
        logic [16:0] sum;
        sum = {1'b0, total} + {12'd0, add};
        return sum[16] ? 16'hFFFF : sum[15:0];
    endfunction

    // generator
    logic [6:0]  gen_state;
    logic [22:0] gen_next;
    assign gen_next = prbs_step16(gen_state);

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            gen_state <= 7'h7F;
            gen_word  <= 16'h0000;
        end else if (gen_advance) begin
            gen_state <= gen_next[22:16];
            gen_word  <= gen_next[15:0];
        end
    end

    // offset compare, shared
    // The sequence's first word only follows train_seed, which holds still through training.
    logic [15:0]          sequence_word;
    logic [15:0]          selected_word;
    logic [4:0]           head [OFFSETS];
    logic [4:0]           best_head;
    logic [2:0]           best_offset;

    always_ff @(posedge clk)
        sequence_word <= 16'(prbs_step16(train_seed));

    always_comb begin
        selected_word = 16'd0;
        for (int b = 0; b < BYTES; b++)
            if (train_select[b]) selected_word = chk_word[16*b +: 16];
    end

    always_ff @(posedge clk)
        for (int o = 0; o < OFFSETS; o++)
            head[o] <= ones(((selected_word >> o) ^ sequence_word) & (16'hFFFF >> o));

    // fewest errors as a tree, the lower offset on a tie
    always_comb begin
        logic [4:0] pair_head [4];
        logic [2:0] pair_offset [4];
        logic [4:0] quad_head [2];
        logic [2:0] quad_offset [2];
        for (int k = 0; k < 4; k++) begin
            pair_head[k]   = (head[2*k+1] < head[2*k]) ? head[2*k+1] : head[2*k];
            pair_offset[k] = (head[2*k+1] < head[2*k]) ? 3'(2*k+1) : 3'(2*k);
        end
        for (int k = 0; k < 2; k++) begin
            quad_head[k]   = (pair_head[2*k+1] < pair_head[2*k]) ? pair_head[2*k+1] : pair_head[2*k];
            quad_offset[k] = (pair_head[2*k+1] < pair_head[2*k]) ? pair_offset[2*k+1] : pair_offset[2*k];
        end
        best_head   = (quad_head[1] < quad_head[0]) ? quad_head[1] : quad_head[0];
        best_offset = (quad_head[1] < quad_head[0]) ? quad_offset[1] : quad_offset[0];
    end

    // checkers, one a byte
    for (genvar b = 0; b < BYTES; b++) begin : byte_checker
        logic [15:0] word;
        logic        first;
        logic [6:0]  history;
        logic [22:0] stream;
        logic [15:0] mismatch;
        logic [15:0] mask;
        logic        seen_valid;
        logic        seen_first;
        logic        seen_last;
        logic        seen_head;
        logic [4:0]  word_checked;
        logic [4:0]  count;
        logic [4:0]  count_checked;
        logic [15:0] errors;
        logic [15:0] checked;
        logic [2:0]  offset;
        logic [15:0] errors_next;
        logic [15:0] checked_next;
        logic [2:0]  offset_next;

        assign word   = chk_word[16*b +: 16];
        assign first  = chk_first[b];
        assign stream = {word, history};

        // Seven zeros in a row also count as an error. They satisfy the recurrence, so a line
        // stuck at 0 would otherwise pass, and PRBS7 never holds more than six.
        always_comb begin
            for (int i = 0; i < 16; i++)
                mismatch[i] = chk_known ? (word[i] ^ known_word[i])
                                        : (stream[i + 7] ^ stream[i + 1] ^ stream[i])
                                          | (stream[i +: 7] == 7'd0);
            mask          = (first && !chk_known) ? 16'hFF80 : 16'hFFFF;
            count_checked = (first && !chk_known) ? 5'd9 : 5'd16;
        end

        // first clock
        always_ff @(posedge clk) begin
            if (!rst_n) begin
                history    <= 7'd0;
                seen_valid <= 1'b0;
                seen_first <= 1'b0;
                seen_last  <= 1'b0;
                seen_head  <= 1'b0;
            end else begin
                seen_valid <= chk_valid[b];
                seen_first <= chk_first[b];
                seen_last  <= chk_last[b];
                seen_head  <= chk_first[b] && chk_train && train_select[b];
                if (chk_valid[b]) history <= word[15:9];
            end
        end

        always_ff @(posedge clk) begin
            count        <= ones(mismatch & mask);
            word_checked <= count_checked;
        end

        // second clock
        assign offset_next  = seen_head ? best_offset : (seen_first ? 3'd0 : offset);
        assign errors_next  = seen_head ? {11'd0, best_head}
                                        : saturating_add(seen_first ? 16'd0 : errors, count);
        assign checked_next = seen_head ? 16'd16 - {13'd0, best_offset}
                                        : saturating_add(seen_first ? 16'd0 : checked, word_checked);

        always_ff @(posedge clk) begin
            if (!rst_n) begin
                errors      <= 16'd0;
                checked     <= 16'd0;
                offset      <= 3'd0;
                run_done[b] <= 1'b0;
                run_errors[16*b +: 16]  <= 16'd0;
                run_checked[16*b +: 16] <= 16'd0;
                run_offset[3*b +: 3]    <= 3'd0;
            end else begin
                run_done[b] <= 1'b0;
                if (seen_valid) begin
                    errors  <= errors_next;
                    checked <= checked_next;
                    offset  <= offset_next;
                    if (seen_last) begin
                        run_done[b]             <= 1'b1;
                        run_errors[16*b +: 16]  <= errors_next;
                        run_checked[16*b +: 16] <= checked_next;
                        run_offset[3*b +: 3]    <= offset_next;
                    end
                end
            end
        end
    end

endmodule

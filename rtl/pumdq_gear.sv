// The gear serialises write words 16:8 at 1 GHz and turns the deserialiser's bytes back into
// words. Read bytes cross from rclk to clk_ser through an eight-entry FIFO whose rclk side is
// held in reset while burst_open is low, because rclk runs only inside a burst, so its write
// pointer restarts with every burst's first rclk edge. The clk_ser side starts on a synchronised
// first-write flag, drains exactly burst_bytes entries and packs them into words at the
// bit-slip, and a known-word search over a burst's first three words reports the bit-slip.
module pumdq_gear (
    input  logic        clk,
    input  logic        clk_ser,
    input  logic        rst_clk_n,
    input  logic        rst_ser_n,

    input  logic [15:0] wr_word,
    output logic [7:0]  ser_d,

    input  logic        burst_open,
    input  logic [9:0]  burst_bytes,
    input  logic [2:0]  slip,
    output logic        arm_en,
    input  logic        rclk,
    input  logic [7:0]  des_d,

    output logic [15:0] word,
    output logic        word_valid,
    output logic        word_first,
    output logic        word_last,

    input  logic [15:0] known_word,
    output logic        align_done,
    output logic        align_found,
    output logic [2:0]  align_slip
);

    // clk phase seen from clk_ser
    // phase toggles on every clk edge, so a clk_ser edge that finds it equal to its value one
    // clk_ser cycle earlier is an edge shared with clk.
    logic phase;
    logic phase_seen;
    logic shared_edge;

    always_ff @(posedge clk) begin
        if (!rst_clk_n) phase <= 1'b0;
        else            phase <= ~phase;
    end

    always_ff @(posedge clk_ser) begin
        if (!rst_ser_n) phase_seen <= 1'b0;
        else            phase_seen <= phase;
    end

    assign shared_edge = (phase == phase_seen);

    // write 16:8, low byte first
    always_ff @(posedge clk_ser) begin
        if (!rst_ser_n)       ser_d <= 8'd0;
        else if (shared_edge) ser_d <= wr_word[15:8];
        else                  ser_d <= wr_word[7:0];
    end

    // rclk side, reset between bursts
    // The deserialiser's first two rclk edges of a burst come before its first byte is in the
    // latches, so they write nothing. The last of the burst_bytes entries is never written,
    // because DQS stops before its rclk edge, and the reader packs it only into bits above
    // bit-slip 8.
    logic       rclk_rst_n;
    logic [7:0] fifo [8];
    logic [1:0] skipped;
    logic       writing;
    logic [2:0] write_pointer;
    logic [9:0] write_count;
    logic       written;
    logic       write_done;

    assign rclk_rst_n = burst_open;
    assign writing    = (skipped == 2'd2) && !write_done;

    always_ff @(posedge rclk or negedge rclk_rst_n) begin
        if (!rclk_rst_n) begin
            skipped       <= 2'd0;
            write_pointer <= 3'd0;
            write_count   <= 10'd0;
            written       <= 1'b0;
            write_done    <= 1'b0;
        end else if (skipped != 2'd2) begin
            skipped <= skipped + 2'd1;
        end else if (!write_done) begin
            write_pointer <= write_pointer + 3'd1;
            write_count   <= write_count + 10'd1;
            written       <= 1'b1;
            write_done    <= (write_count + 10'd2 == burst_bytes);
        end
    end

    always_ff @(posedge rclk) begin
        if (writing) fifo[write_pointer] <= des_d;
    end

    // arm_en falls on the rclk edge that writes the burst's last byte, edge burst_bytes + 1 from
    // the first, and burst_open keeps it low until the pair is parked.
    assign arm_en = burst_open & ~write_done;

    // clk_ser side
    logic       written_meta;
    logic       written_sync;
    logic       started;
    logic       draining;
    logic [2:0] read_pointer;
    logic [9:0] read_count;
    logic [23:0] history;
    logic [31:0] history_next;
    logic [15:0] slipped;
    logic [15:0] packed_word;
    logic        packed_toggle;
    logic        packed_first;
    logic        packed_last;

    assign history_next = {fifo[read_pointer], history};
    assign slipped      = 16'(history_next >> slip);

    always_ff @(posedge clk_ser) begin
        if (!rst_ser_n) begin
            written_meta  <= 1'b0;
            written_sync  <= 1'b0;
            started       <= 1'b0;
            draining      <= 1'b0;
            read_pointer  <= 3'd0;
            read_count    <= 10'd0;
            history       <= 24'd0;
            packed_word   <= 16'd0;
            packed_toggle <= 1'b0;
            packed_first  <= 1'b0;
            packed_last   <= 1'b0;
        end else begin
            written_meta <= written;
            written_sync <= written_meta;

            if (!written_sync) begin
                started <= 1'b0;
            end else if (!started) begin
                started      <= 1'b1;
                draining     <= 1'b1;
                read_pointer <= 3'd0;
                read_count   <= 10'd0;
            end

            // a word is complete after bytes 3, 5, 7 and so on
            if (draining) begin
                history      <= history_next[31:8];
                read_pointer <= read_pointer + 3'd1;
                read_count   <= read_count + 10'd1;
                if (read_count + 10'd1 == burst_bytes) draining <= 1'b0;
                if (read_count[0] && read_count >= 10'd3) begin
                    packed_word   <= slipped;
                    packed_toggle <= ~packed_toggle;
                    packed_first  <= (read_count == 10'd3);
                    packed_last   <= (read_count + 10'd1 == burst_bytes);
                end
            end
        end
    end

`ifndef SYNTHESIS
    // overflow: a write must never land on an entry that the reader has not taken
    logic [9:0] bytes_taken;
    always @(posedge clk_ser) begin
        if (!written_sync) bytes_taken <= 10'd0;
        else if (draining) bytes_taken <= bytes_taken + 10'd1;
    end
    always @(posedge rclk) begin
        if (writing && write_count >= bytes_taken + 10'd8)
            $error("pumdq_gear: read FIFO overflow, %0d bytes written, %0d read",
                   write_count, bytes_taken);
    end
`endif

    // hand words to clk
    // clk_ser and clk share edges, so the word crosses as an ordinary timed path. A new word
    // arrives every clk cycle, flagged by the toggle.
    logic toggle_seen;
    logic [15:0] previous_word;

    always_ff @(posedge clk) begin
        if (!rst_clk_n) begin
            toggle_seen <= 1'b0;
            word        <= 16'd0;
            word_valid  <= 1'b0;
            word_first  <= 1'b0;
            word_last   <= 1'b0;
        end else begin
            toggle_seen <= packed_toggle;
            word_valid  <= (packed_toggle != toggle_seen);
            word        <= packed_word;
            word_first  <= packed_first;
            word_last   <= packed_last;
        end
    end

    // known-word search over the first three words at bit-slips 0 to 7
    // The word must match at the same slip in two neighbouring words, which no rotation of a
    // word without rotational symmetry can do, so preamble bits never give a false match. A
    // word found only above bit-slip 7 is refused, because the reader packs the burst's last
    // byte, which the FIFO never holds, into those bits.
    logic [1:0]  align_index;
    logic [47:0] align_bits;
    logic [15:0] align_saved;
    logic        align_match [8];

    assign align_bits = {word, previous_word, align_saved};

    always_comb begin
        for (int s = 0; s < 8; s++)
            align_match[s] = (align_bits[s +: 16] == known_word)
                          && (align_bits[s + 16 +: 16] == known_word);
    end

    always_ff @(posedge clk) begin
        if (!rst_clk_n) begin
            align_index   <= 2'd0;
            previous_word <= 16'd0;
            align_saved   <= 16'd0;
            align_done    <= 1'b0;
            align_found   <= 1'b0;
            align_slip    <= 3'd0;
        end else begin
            align_done <= 1'b0;
            if (word_valid) begin
                previous_word <= word;
                align_saved   <= previous_word;
                if (word_first) begin
                    align_index <= 2'd1;
                end else if (align_index == 2'd1) begin
                    align_index <= 2'd2;
                end else if (align_index == 2'd2) begin
                    align_index <= 2'd0;
                    align_done  <= 1'b1;
                    align_found <= 1'b0;
                    align_slip  <= 3'd0;
                    for (int s = 7; s >= 0; s--)
                        if (align_match[s]) begin
                            align_found <= 1'b1;
                            align_slip  <= 3'(s);
                        end
                end
            end
        end
    end

endmodule

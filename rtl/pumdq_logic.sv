// pumdq logic top: registers, sequencer, PRBS and one gear a byte
module pumdq_logic #(
    parameter int BYTES = 2
) (
    input  logic                 clk,
    input  logic                 clk_ser,
    input  logic                 rst_n,

    input  logic                 reg_we,
    input  logic [5:0]           reg_addr,
    input  logic [15:0]          reg_wdata,
    output logic [15:0]          reg_rdata,

    input  logic [16*BYTES-1:0]  wr_data,
    output logic [16*BYTES-1:0]  rd_data,
    output logic [BYTES-1:0]     rd_valid,

    output logic                 rd_req,
    output logic [7:0]           rd_words,
    output logic                 rd_known,

    output logic [BYTES-1:0]     wr_en,
    output logic [BYTES-1:0]     odt_en,
    output logic [BYTES-1:0]     tap_en,
    output logic [BYTES-1:0]     rd_en,
    output logic [BYTES-1:0]     arm_en,
    output logic                 pwr_en,

    output logic [6:0]           zq_code,
    output logic                 zq_swap,
    output logic                 zq_clk,
    input  logic                 zq_cmp,

    output logic [6*BYTES-1:0]   vref_code,
    output logic [7*BYTES-1:0]   strobe_code,

    output logic [8*BYTES-1:0]   ser_d,
    input  logic [BYTES-1:0]     rclk,
    input  logic [8*BYTES-1:0]   des_d,

    output logic                 slice_rst_n,
    output logic                 train_busy,
    output logic                 train_done
);

    // reset release, one synchroniser a clock
    // The rclk side needs none, because burst_open holds it in reset between bursts.
    logic [1:0] clk_reset_chain;
    logic [1:0] ser_reset_chain;
    logic       rst_clk_n;
    logic       rst_ser_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) clk_reset_chain <= 2'b00;
        else        clk_reset_chain <= {clk_reset_chain[0], 1'b1};
    end

    always_ff @(posedge clk_ser or negedge rst_n) begin
        if (!rst_n) ser_reset_chain <= 2'b00;
        else        ser_reset_chain <= {ser_reset_chain[0], 1'b1};
    end

    assign rst_clk_n = clk_reset_chain[1];
    assign rst_ser_n = ser_reset_chain[1];

    // registers and sequencer
    logic                 start_train;
    logic                 start_zq;
    logic                 start_read;
    logic [1:0]           mode;
    logic                 tap;
    logic                 write_prbs;
    logic                 read_known;
    logic                 power;
    logic                 slice_reset;
    logic [6:0]           zq_code_register;
    logic [3:0]           read_latency;
    logic [15:0]          known_word;
    logic [7:0]           burst_words;
    logic [6:0]           train_seed;
    logic [7*BYTES-1:0]   strobe_register;
    logic [6*BYTES-1:0]   vref_register;
    logic [3*BYTES-1:0]   bitslip;

    logic [15:0]          register_data;
    logic                 request;
    logic [7:0]           request_words;
    logic                 request_known;
    logic                 compare_swap;
    logic                 compare_clock;
    logic                 trained;
    logic [6:0]           zq_slice_code;
    logic [6*BYTES-1:0]   vref_codes;
    logic [7*BYTES-1:0]   strobe_codes;
    logic [BYTES-1:0]     write_enable;
    logic [BYTES-1:0]     tap_enable;
    logic [BYTES-1:0]     odt_enable;
    logic [BYTES-1:0]     read_enable;
    logic                 power_enable;
    logic                 zq_searching;
    logic [6:0]           zq_search_code;
    logic                 zq_write;
    logic [6:0]           zq_value;
    logic [6:0]           zq_code_a;
    logic [6:0]           zq_code_b;
    logic [BYTES-1:0]     burst_open;
    logic [9:0]           burst_bytes;
    logic                 training;
    logic                 zq_running;
    logic                 read_busy;
    logic [BYTES-1:0]     byte_active;
    logic [6:0]           work_strobe;
    logic [5:0]           work_vref;
    logic [BYTES-1:0]     strobe_write;
    logic [BYTES-1:0]     vref_write;
    logic [BYTES-1:0]     slip_write;
    logic [2:0]           slip_value;
    logic [BYTES-1:0]     window_write;
    logic [13:0]          strobe_window;
    logic [11:0]          vref_window;
    logic [10:0]          flags;
    logic [15:0]          train_clocks;

    logic [BYTES-1:0]     run_done;
    logic [16*BYTES-1:0]  run_errors;
    logic [16*BYTES-1:0]  run_checked;
    logic [3*BYTES-1:0]   run_offset;
    logic [BYTES-1:0]     align_done;
    logic [BYTES-1:0]     align_found;
    logic [3*BYTES-1:0]   align_slip;

    pumdq_regs #(.BYTES(BYTES)) registers (
        .clk                 (clk),
        .rst_n               (rst_clk_n),
        .reg_we              (reg_we),
        .reg_addr            (reg_addr),
        .reg_wdata           (reg_wdata),
        .reg_rdata           (register_data),
        .start_train         (start_train),
        .start_zq            (start_zq),
        .start_read          (start_read),
        .mode                (mode),
        .tap                 (tap),
        .write_prbs          (write_prbs),
        .read_known          (read_known),
        .power               (power),
        .slice_reset         (slice_reset),
        .zq_code             (zq_code_register),
        .read_latency        (read_latency),
        .known_word          (known_word),
        .burst_words         (burst_words),
        .train_seed          (train_seed),
        .strobe_code         (strobe_register),
        .vref_code           (vref_register),
        .bitslip             (bitslip),
        .busy                (training || read_busy),
        .training            (training),
        .train_done          (trained),
        .flags               (flags),
        .zq_code_a           (zq_code_a),
        .zq_code_b           (zq_code_b),
        .train_clocks        (train_clocks),
        .zq_write            (zq_write),
        .zq_value            (zq_value),
        .strobe_write        (strobe_write),
        .strobe_value        (work_strobe),
        .vref_write          (vref_write),
        .vref_value          (work_vref),
        .slip_write          (slip_write),
        .slip_value          (slip_value),
        .window_write        (window_write),
        .strobe_window_value (strobe_window),
        .vref_window_value   (vref_window),
        .run_done            (run_done),
        .run_errors          (run_errors),
        .run_checked         (run_checked)
    );

    pumdq_seq #(.BYTES(BYTES)) sequencer (
        .clk            (clk),
        .rst_n          (rst_clk_n),
        .start_train    (start_train),
        .start_zq       (start_zq),
        .start_read     (start_read),
        .read_latency   (read_latency),
        .burst_words    (burst_words),
        .read_known     (read_known),
        .zq_searching   (zq_searching),
        .zq_search_code (zq_search_code),
        .zq_swap        (compare_swap),
        .zq_clk         (compare_clock),
        .zq_cmp         (zq_cmp),
        .zq_write       (zq_write),
        .zq_value       (zq_value),
        .zq_code_a      (zq_code_a),
        .zq_code_b      (zq_code_b),
        .rd_req         (request),
        .rd_words       (request_words),
        .rd_known       (request_known),
        .burst_open     (burst_open),
        .burst_bytes    (burst_bytes),
        .run_done       (run_done),
        .run_errors     (run_errors),
        .run_checked    (run_checked),
        .run_offset     (run_offset),
        .align_done     (align_done),
        .align_found    (align_found),
        .align_slip     (align_slip),
        .training       (training),
        .zq_running     (zq_running),
        .read_busy      (read_busy),
        .train_done     (trained),
        .byte_active    (byte_active),
        .work_strobe    (work_strobe),
        .work_vref      (work_vref),
        .strobe_write   (strobe_write),
        .vref_write     (vref_write),
        .slip_write     (slip_write),
        .slip_value     (slip_value),
        .window_write   (window_write),
        .strobe_window  (strobe_window),
        .vref_window    (vref_window),
        .flags          (flags),
        .train_clocks   (train_clocks)
    );

    // slice_reset is unknown until the clocks run, and they run only once the slice leaves reset
    assign slice_rst_n   = rst_n & ~(slice_reset & rst_clk_n);
    assign zq_slice_code = zq_searching ? zq_search_code : zq_code_register;

    // slice modes
    logic write_mode;
    logic read_mode;
    assign write_mode = !training && mode == 2'd1;
    assign read_mode  = !training && mode == 2'd2;

    always_ff @(posedge clk) begin
        if (!rst_clk_n) begin
            write_enable <= '0;
            tap_enable   <= '0;
            odt_enable   <= '0;
            read_enable  <= '0;
            power_enable <= 1'b1;
        end else begin
            write_enable <= {BYTES{write_mode}};
            tap_enable   <= {BYTES{write_mode && tap}};
            odt_enable   <= {BYTES{read_mode || (training && !zq_running)}};
            read_enable  <= training ? byte_active : {BYTES{read_mode}};
            power_enable <= power;
        end
    end

    // one gear a byte, one PRBS block for both
    logic [8*BYTES-1:0]  serial_data;
    logic [BYTES-1:0]    arm_enable;
    logic [16*BYTES-1:0] write_data;
    logic [15:0]         prbs_word;
    logic [16*BYTES-1:0] words;
    logic [BYTES-1:0]    words_valid;
    logic [BYTES-1:0]    words_first;
    logic [BYTES-1:0]    words_last;

    always_ff @(posedge clk) begin
        if (!rst_clk_n) write_data <= '0;
        else            write_data <= write_mode ? wr_data : '0;
    end

    for (genvar b = 0; b < BYTES; b++) begin : byte_path
        logic use_training_codes;

        assign use_training_codes     = training && byte_active[b];
        assign strobe_codes[7*b +: 7] = use_training_codes ? work_strobe : strobe_register[7*b +: 7];
        assign vref_codes[6*b +: 6]   = use_training_codes ? work_vref : vref_register[6*b +: 6];

        pumdq_gear gear (
            .clk         (clk),
            .clk_ser     (clk_ser),
            .rst_clk_n   (rst_clk_n),
            .rst_ser_n   (rst_ser_n),
            .wr_word     ((write_mode && write_prbs) ? prbs_word : write_data[16*b +: 16]),
            .ser_d       (serial_data[8*b +: 8]),
            .burst_open  (burst_open[b]),
            .burst_bytes (burst_bytes),
            .slip        (training ? 3'd0 : bitslip[3*b +: 3]),
            .arm_en      (arm_enable[b]),
            .rclk        (rclk[b]),
            .des_d       (des_d[8*b +: 8]),
            .word        (words[16*b +: 16]),
            .word_valid  (words_valid[b]),
            .word_first  (words_first[b]),
            .word_last   (words_last[b]),
            .known_word  (known_word),
            .align_done  (align_done[b]),
            .align_found (align_found[b]),
            .align_slip  (align_slip[3*b +: 3])
        );
    end

    pumdq_prbs #(.BYTES(BYTES)) prbs (
        .clk          (clk),
        .rst_n        (rst_clk_n),
        .gen_advance  (write_mode && write_prbs),
        .gen_word     (prbs_word),
        .chk_valid    (words_valid),
        .chk_first    (words_first),
        .chk_last     (words_last),
        .chk_word     (words),
        .chk_known    (!training && read_known),
        .chk_train    (training),
        .train_select (byte_active),
        .train_seed   (train_seed),
        .known_word   (known_word),
        .run_done     (run_done),
        .run_errors   (run_errors),
        .run_checked  (run_checked),
        .run_offset   (run_offset)
    );

    // outputs
    // clk and clk_ser come from the slice's divider, which stops while the slice is in reset, so
    // the synchronous resets act on the first edges after the clocks start. Until then the reset
    // itself holds every output at its reset value.
    logic hold;
    assign hold = !rst_clk_n;

    assign reg_rdata   = hold ? 16'd0 : register_data;
    assign rd_data     = hold ? '0 : words;
    assign rd_valid    = hold ? '0 : words_valid & {BYTES{!training}};
    assign rd_req      = !hold && request;
    assign rd_words    = hold ? 8'd0 : request_words;
    assign rd_known    = !hold && request_known;
    assign wr_en       = hold ? '0 : write_enable;
    assign tap_en      = hold ? '0 : tap_enable;
    assign odt_en      = hold ? '0 : odt_enable;
    assign rd_en       = hold ? '0 : read_enable;
    assign arm_en      = hold ? '0 : arm_enable;
    assign pwr_en      = hold || power_enable;
    assign zq_code     = hold ? 7'd64 : zq_slice_code;
    assign zq_swap     = !hold && compare_swap;
    assign zq_clk      = !hold && compare_clock;
    assign vref_code   = hold ? {BYTES{6'd32}} : vref_codes;
    assign strobe_code = hold ? '0 : strobe_codes;
    assign ser_d       = rst_ser_n ? serial_data : '0;
    assign train_busy  = !hold && training;
    assign train_done  = !hold && trained;

endmodule

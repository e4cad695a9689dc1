// pumdq register file
module pumdq_regs #(
    parameter int BYTES = 2
) (
    input  logic                  clk,
    input  logic                  rst_n,

    input  logic                  reg_we,
    input  logic [5:0]            reg_addr,
    input  logic [15:0]           reg_wdata,
    output logic [15:0]           reg_rdata,

    output logic                  start_train,
    output logic                  start_zq,
    output logic                  start_read,
    output logic [1:0]            mode,
    output logic                  tap,
    output logic                  write_prbs,
    output logic                  read_known,
    output logic                  power,
    output logic                  slice_reset,
    output logic [6:0]            zq_code,
    output logic [3:0]            read_latency,
    output logic [15:0]           known_word,
    output logic [7:0]            burst_words,
    output logic [6:0]            train_seed,
    output logic [7*BYTES-1:0]    strobe_code,
    output logic [6*BYTES-1:0]    vref_code,
    output logic [3*BYTES-1:0]    bitslip,

    input  logic                  busy,
    input  logic                  training,
    input  logic                  train_done,
    input  logic [10:0]           flags,
    input  logic [6:0]            zq_code_a,
    input  logic [6:0]            zq_code_b,
    input  logic [15:0]           train_clocks,
    input  logic                  zq_write,
    input  logic [6:0]            zq_value,
    input  logic [BYTES-1:0]      strobe_write,
    input  logic [6:0]            strobe_value,
    input  logic [BYTES-1:0]      vref_write,
    input  logic [5:0]            vref_value,
    input  logic [BYTES-1:0]      slip_write,
    input  logic [2:0]            slip_value,
    input  logic [BYTES-1:0]      window_write,
    input  logic [13:0]           strobe_window_value,
    input  logic [11:0]           vref_window_value,
    input  logic [BYTES-1:0]      run_done,
    input  logic [16*BYTES-1:0]   run_errors,
    input  logic [16*BYTES-1:0]   run_checked
);

    localparam logic [5:0] CONTROL      = 6'h00;
    localparam logic [5:0] STATUS       = 6'h01;
    localparam logic [5:0] ZQ_CODE      = 6'h02;
    localparam logic [5:0] ZQ_CODE_A    = 6'h03;
    localparam logic [5:0] ZQ_CODE_B    = 6'h04;
    localparam logic [5:0] TRAIN_CLOCKS = 6'h05;
    localparam logic [5:0] READ_LATENCY = 6'h06;
    localparam logic [5:0] KNOWN_WORD   = 6'h07;
    localparam logic [5:0] BURST_WORDS  = 6'h08;
    localparam logic [5:0] TRAIN_SEED   = 6'h09;

    // byte b's block starts at 0x10 + 8b
    localparam logic [2:0] STROBE_CODE   = 3'd0;
    localparam logic [2:0] VREF_CODE     = 3'd1;
    localparam logic [2:0] BITSLIP       = 3'd2;
    localparam logic [2:0] STROBE_WINDOW = 3'd3;
    localparam logic [2:0] VREF_WINDOW   = 3'd4;
    localparam logic [2:0] ERRORS        = 3'd5;
    localparam logic [2:0] CHECKED       = 3'd6;

    logic       byte_hit;
    logic [2:0] byte_block;
    logic [2:0] byte_offset;
    assign byte_block  = reg_addr[5:3] - 3'd2;
    assign byte_offset = reg_addr[2:0];
    assign byte_hit    = reg_addr[5:4] != 2'b00 && 32'(byte_block) < BYTES;

    function automatic logic [15:0] saturating_add(input logic [15:0] total, input logic [15:0] add);
        logic [16:0] sum;
        sum = {1'b0, total} + {1'b0, add};
        return sum[16] ? 16'hFFFF : sum[15:0];
    endfunction

    // shared registers
    always_ff @(posedge clk) begin
        if (!rst_n) begin
            start_train  <= 1'b0;
            start_zq     <= 1'b0;
            start_read   <= 1'b0;
            mode         <= 2'd0;
            tap          <= 1'b1;
            write_prbs   <= 1'b0;
            read_known   <= 1'b0;
            power        <= 1'b1;
            slice_reset  <= 1'b0;
            zq_code      <= 7'd64;
            read_latency <= 4'd8;
            known_word   <= 16'h0F35;
            burst_words  <= 8'd16;
            train_seed   <= 7'h7F;
        end else begin
            start_train <= 1'b0;
            start_zq    <= 1'b0;
            start_read  <= 1'b0;
            if (reg_we) begin
                case (reg_addr)
                    CONTROL: begin
                        start_train <= reg_wdata[0] && !busy;
                        start_zq    <= reg_wdata[1] && !reg_wdata[0] && !busy;
                        start_read  <= reg_wdata[2] && !reg_wdata[1] && !reg_wdata[0] && !busy;
                        mode        <= reg_wdata[5:4];
                        tap         <= reg_wdata[6];
                        write_prbs  <= reg_wdata[7];
                        read_known  <= reg_wdata[8];
                        power       <= reg_wdata[9];
                        slice_reset <= reg_wdata[10];
                    end
                    ZQ_CODE:      if (!busy) zq_code <= reg_wdata[6:0];
                    READ_LATENCY: read_latency <= reg_wdata[3:0];
                    KNOWN_WORD:   known_word   <= reg_wdata;
                    BURST_WORDS:  burst_words  <= reg_wdata[7:0];
                    // the all-zero state would lock PRBS7 at 0 and pass a line stuck low
                    TRAIN_SEED:   if (!busy && reg_wdata[6:0] != 7'd0) train_seed <= reg_wdata[6:0];
                    default: ;
                endcase
            end
            if (zq_write) zq_code <= zq_value;
        end
    end

    // per-byte registers
    logic [14*BYTES-1:0] strobe_window;
    logic [12*BYTES-1:0] vref_window;
    logic [16*BYTES-1:0] errors;
    logic [16*BYTES-1:0] checked;

    for (genvar b = 0; b < BYTES; b++) begin : byte_registers
        logic        software_write;
        logic [6:0]  strobe;
        logic [5:0]  vref;
        logic [2:0]  slip;
        logic [13:0] strobe_span;
        logic [11:0] vref_span;
        logic [15:0] error_count;
        logic [15:0] checked_count;

        assign software_write        = reg_we && byte_hit && 32'(byte_block) == b;
        assign strobe_code[7*b +: 7] = strobe;
        assign vref_code[6*b +: 6]   = vref;
        assign bitslip[3*b +: 3]     = slip;
        assign strobe_window[14*b +: 14] = strobe_span;
        assign vref_window[12*b +: 12]   = vref_span;
        assign errors[16*b +: 16]        = error_count;
        assign checked[16*b +: 16]       = checked_count;

        always_ff @(posedge clk) begin
            if (!rst_n) begin
                strobe        <= 7'd0;
                vref          <= 6'd32;
                slip          <= 3'd0;
                strobe_span   <= 14'd0;
                vref_span     <= 12'd0;
                error_count   <= 16'd0;
                checked_count <= 16'd0;
            end else begin
                if (software_write && !busy) begin
                    case (byte_offset)
                        STROBE_CODE: strobe <= reg_wdata[6:0];
                        VREF_CODE:   vref   <= reg_wdata[5:0];
                        BITSLIP:     slip   <= reg_wdata[2:0];
                        default: ;
                    endcase
                end
                if (strobe_write[b]) strobe <= strobe_value;
                if (vref_write[b])   vref   <= vref_value;
                if (slip_write[b])   slip   <= slip_value;
                if (window_write[b]) begin
                    strobe_span <= strobe_window_value;
                    vref_span   <= vref_window_value;
                end

                // error counters count reads outside training
                if (software_write && (byte_offset == ERRORS || byte_offset == CHECKED)) begin
                    error_count   <= 16'd0;
                    checked_count <= 16'd0;
                end else if (run_done[b] && !training) begin
                    error_count   <= saturating_add(error_count, run_errors[16*b +: 16]);
                    checked_count <= saturating_add(checked_count, run_checked[16*b +: 16]);
                end
            end
        end
    end

    // read back
    always_comb begin
        reg_rdata = 16'd0;
        case (reg_addr)
            CONTROL:      reg_rdata = {5'd0, slice_reset, power, read_known, write_prbs, tap,
                                       mode, 4'd0};
            STATUS:       reg_rdata = {3'd0, flags, train_done, busy};
            ZQ_CODE:      reg_rdata = {9'd0, zq_code};
            ZQ_CODE_A:    reg_rdata = {9'd0, zq_code_a};
            ZQ_CODE_B:    reg_rdata = {9'd0, zq_code_b};
            TRAIN_CLOCKS: reg_rdata = train_clocks;
            READ_LATENCY: reg_rdata = {12'd0, read_latency};
            KNOWN_WORD:   reg_rdata = known_word;
            BURST_WORDS:  reg_rdata = {8'd0, burst_words};
            TRAIN_SEED:   reg_rdata = {9'd0, train_seed};
            default: begin
                for (int b = 0; b < BYTES; b++) begin
                    if (byte_hit && 32'(byte_block) == b) begin
                        case (byte_offset)
                            STROBE_CODE:   reg_rdata = {9'd0, strobe_code[7*b +: 7]};
                            VREF_CODE:     reg_rdata = {10'd0, vref_code[6*b +: 6]};
                            BITSLIP:       reg_rdata = {13'd0, bitslip[3*b +: 3]};
                            STROBE_WINDOW: reg_rdata = {1'b0, strobe_window[14*b+7 +: 7], 1'b0,
                                                        strobe_window[14*b +: 7]};
                            VREF_WINDOW:   reg_rdata = {2'd0, vref_window[12*b+6 +: 6], 2'd0,
                                                        vref_window[12*b +: 6]};
                            ERRORS:        reg_rdata = errors[16*b +: 16];
                            CHECKED:       reg_rdata = checked[16*b +: 16];
                            default: ;
                        endcase
                    end
                end
            end
        endcase
    end

endmodule

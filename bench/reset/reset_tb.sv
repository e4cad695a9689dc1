// Reset test: unknown outputs of pumdq_logic with rclk stopped, then running
`timescale 1ps/1ps
module reset_tb;

    localparam int BYTES = 2;
    // word clocks checked in each part of the test
    localparam int RESET_CLOCKS   = 8;
    localparam int STOPPED_CLOCKS = 64;
    localparam int RUNNING_CLOCKS = 64;

    logic                 clk = 1'b0;
    logic                 clk_ser = 1'b0;
    logic                 rst_n;
    logic                 reg_we = 1'b0;
    logic [5:0]           reg_addr = 6'd0;
    logic [15:0]          reg_wdata = 16'd0;
    logic [16*BYTES-1:0]  wr_data = '0;
    logic                 zq_cmp = 1'b0;
    logic [BYTES-1:0]     rclk = '0;
    logic [8*BYTES-1:0]   des_d = 'x;
    logic                 rclk_running = 1'b0;

    logic [15:0]          reg_rdata;
    logic [16*BYTES-1:0]  rd_data;
    logic [BYTES-1:0]     rd_valid;
    logic                 rd_req;
    logic [7:0]           rd_words;
    logic                 rd_known;
    logic [BYTES-1:0]     wr_en, odt_en, tap_en, rd_en, arm_en;
    logic                 pwr_en;
    logic [6:0]           zq_code;
    logic                 zq_swap, zq_clk;
    logic [6*BYTES-1:0]   vref_code;
    logic [7*BYTES-1:0]   strobe_code;
    logic [8*BYTES-1:0]   ser_d;
    logic                 slice_rst_n, train_busy, train_done;

    pumdq_logic #(.BYTES(BYTES)) dut (.*);

    // clk 500 MHz, clk_ser 1 GHz on shared rising edges, rclk 1 GHz at another phase
    always #1000 clk = ~clk;
    always #500 clk_ser = ~clk_ser;
    always #500 if (rclk_running) rclk = ~rclk;

    localparam int PORTS = 21;
    logic [PORTS-1:0] unknown = '0;
    string names [PORTS] = '{"reg_rdata", "rd_data", "rd_valid", "rd_req", "rd_words", "rd_known",
                             "wr_en", "odt_en", "tap_en", "rd_en", "arm_en", "pwr_en", "zq_code",
                             "zq_swap", "zq_clk", "vref_code", "strobe_code", "ser_d",
                             "slice_rst_n", "train_busy", "train_done"};

    function automatic logic has_unknown(input logic [63:0] value, input int width);
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) return 1'b1;
        return 1'b0;
    endfunction

    int clocks = 0;
    always @(posedge clk) begin
        clocks <= clocks + 1;
        unknown[0]  = unknown[0]  | has_unknown(64'(reg_rdata), 16);
        unknown[1]  = unknown[1]  | has_unknown(64'(rd_data), 16*BYTES);
        unknown[2]  = unknown[2]  | has_unknown(64'(rd_valid), BYTES);
        unknown[3]  = unknown[3]  | has_unknown(64'(rd_req), 1);
        unknown[4]  = unknown[4]  | has_unknown(64'(rd_words), 8);
        unknown[5]  = unknown[5]  | has_unknown(64'(rd_known), 1);
        unknown[6]  = unknown[6]  | has_unknown(64'(wr_en), BYTES);
        unknown[7]  = unknown[7]  | has_unknown(64'(odt_en), BYTES);
        unknown[8]  = unknown[8]  | has_unknown(64'(tap_en), BYTES);
        unknown[9]  = unknown[9]  | has_unknown(64'(rd_en), BYTES);
        unknown[10] = unknown[10] | has_unknown(64'(arm_en), BYTES);
        unknown[11] = unknown[11] | has_unknown(64'(pwr_en), 1);
        unknown[12] = unknown[12] | has_unknown(64'(zq_code), 7);
        unknown[13] = unknown[13] | has_unknown(64'(zq_swap), 1);
        unknown[14] = unknown[14] | has_unknown(64'(zq_clk), 1);
        unknown[15] = unknown[15] | has_unknown(64'(vref_code), 6*BYTES);
        unknown[16] = unknown[16] | has_unknown(64'(strobe_code), 7*BYTES);
        unknown[17] = unknown[17] | has_unknown(64'(ser_d), 8*BYTES);
        unknown[18] = unknown[18] | has_unknown(64'(slice_rst_n), 1);
        unknown[19] = unknown[19] | has_unknown(64'(train_busy), 1);
        unknown[20] = unknown[20] | has_unknown(64'(train_done), 1);
    end

    // ser_d changes on clk_ser and arm_en on rclk, so look at them on those edges too. The
    // flags are set with blocking writes because clk and clk_ser share edges.
    always @(posedge clk_ser) begin
        unknown[17] = unknown[17] | has_unknown(64'(ser_d), 8*BYTES);
        unknown[10] = unknown[10] | has_unknown(64'(arm_en), BYTES);
    end
    always @(posedge rclk[0]) begin
        unknown[10] = unknown[10] | has_unknown(64'(arm_en), BYTES);
        unknown[1]  = unknown[1]  | has_unknown(64'(rd_data), 16*BYTES);
        unknown[2]  = unknown[2]  | has_unknown(64'(rd_valid), BYTES);
    end

    task automatic write_register(input logic [5:0] address, input logic [15:0] value);
        @(negedge clk);
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = value;
        @(negedge clk);
        reg_we    = 1'b0;
        reg_addr  = 6'd0;
    endtask

    // Power up unknown and reset with rclk stopped and the deserialiser's outputs unknown. A
    // read burst then opens while rclk is still stopped, so arm_en must come from the rclk
    // side's reset alone. rclk then starts and a second burst runs.
    initial begin
        #100 rst_n = 1'b0;
        wait (clocks == RESET_CLOCKS);
        #300 rst_n = 1'b1;
        wait (clocks == RESET_CLOCKS + 4);
        write_register(6'h00, 16'h0224);
        wait (clocks == RESET_CLOCKS + STOPPED_CLOCKS);
        #250 rclk_running = 1'b1;
        des_d = '0;
        write_register(6'h00, 16'h0224);
        wait (clocks == RESET_CLOCKS + STOPPED_CLOCKS + RUNNING_CLOCKS);
        #1;
        for (int i = 0; i < PORTS; i++)
            if (unknown[i]) $display("unknown output: %s", names[i]);
        $display("checked_clocks = %0d", clocks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule

// The sequencer runs ZQ calibration, then every byte's strobe, VREF and word-boundary steps,
// and single read bursts on command. ZQ is two tracking searches from code 64 (zq_swap low,
// then high), one step a four-clock compare until the comparator has toggled twice, and a
// serial divider combines the two codes as resistances. A byte step is a run of read bursts,
// one a point, requested every 15 word clocks (20 in the VREF sweep, so that a two-code step
// settles) so that each burst's read latency overlaps the burst before it. A point's codes
// change between bursts while arm_en is low, and its result is taken at a fixed time after its
// arm window closes. After a VREF jump the next burst's preamble starts 16 word clocks later.
// A strobe window near either end of the line is replaced by its copy one UI away where the
// coarse sweep shows one, and otherwise centred as found and flagged. The choice is made on the
// coarse runs but must hold after the fine step and the re-centre, which can move each edge up
// to 5 codes further out.
module pumdq_seq #(
    parameter int BYTES = 2,
    parameter int BYTE_BITS = (BYTES > 1) ? $clog2(BYTES) : 1
) (
    input  logic                  clk,
    input  logic                  rst_n,

    input  logic                  start_train,
    input  logic                  start_zq,
    input  logic                  start_read,
    input  logic [3:0]            read_latency,
    input  logic [7:0]            burst_words,
    input  logic                  read_known,

    output logic                  zq_searching,
    output logic [6:0]            zq_search_code,
    output logic                  zq_swap,
    output logic                  zq_clk,
    input  logic                  zq_cmp,
    output logic                  zq_write,
    output logic [6:0]            zq_value,
    output logic [6:0]            zq_code_a,
    output logic [6:0]            zq_code_b,

    output logic                  rd_req,
    output logic [7:0]            rd_words,
    output logic                  rd_known,
    output logic [BYTES-1:0]      burst_open,
    output logic [9:0]            burst_bytes,

    input  logic [BYTES-1:0]      run_done,
    input  logic [16*BYTES-1:0]   run_errors,
    input  logic [16*BYTES-1:0]   run_checked,
    input  logic [3*BYTES-1:0]    run_offset,
    input  logic [BYTES-1:0]      align_done,
    input  logic [BYTES-1:0]      align_found,
    input  logic [3*BYTES-1:0]    align_slip,

    output logic                  training,
    output logic                  zq_running,
    output logic                  read_busy,
    output logic                  train_done,
    output logic [BYTES-1:0]      byte_active,
    output logic [6:0]            work_strobe,
    output logic [5:0]            work_vref,
    output logic [BYTES-1:0]      strobe_write,
    output logic [BYTES-1:0]      vref_write,
    output logic [BYTES-1:0]      slip_write,
    output logic [2:0]            slip_value,
    output logic [BYTES-1:0]      window_write,
    output logic [13:0]           strobe_window,
    output logic [11:0]           vref_window,
    output logic [10:0]           flags,
    output logic [15:0]           train_clocks
);

    localparam logic [6:0] ZQ_MID        = 7'd64;
    localparam logic [6:0] ZQ_MAX        = 7'd127;
    localparam logic [6:0] ZQ_COMPARES   = 7'd80;
    localparam logic [5:0] VREF_MID      = 6'd32;
    localparam logic [4:0] POINT_PERIOD  = 5'd15;
    localparam logic [4:0] VREF_PERIOD   = 5'd20;
    localparam logic [4:0] VREF_WAIT     = 5'd16;
    localparam logic [7:0] SWEEP_WORDS   = 8'd10;
    localparam logic [7:0] KNOWN_WORDS   = 8'd4;
    localparam logic [15:0] SWEEP_BITS   = 16'd160;
    localparam logic [3:0] RD_EN_LEAD    = 4'd6;

    // flag bits, STATUS[12:2]
    localparam int ZQ_TIMEOUT     = 0;
    localparam int ZQ_RANGE       = 1;
    localparam int STROBE_FAIL    = 2;
    localparam int VREF_FAIL      = 3;
    localparam int WORD_FAIL      = 4;
    localparam int RECENTRE_FAIL  = 8;
    localparam int STROBE_CLIPPED = 9;

    typedef enum logic [3:0] {
        IDLE, ZQ_SEARCH, ZQ_DIVIDE, BYTE_LEAD, STAGE_RUN, STAGE_EVAL, BYTE_END, READ_RUN, FINISH
    } state_t;

    typedef enum logic [2:0] {COARSE, FINE, VREF, RECENTRE, WORD} stage_t;

    state_t state;
    stage_t stage;
    logic   train_all;
    logic [BYTE_BITS-1:0] byte_index;

    // training clock count
    always_ff @(posedge clk) begin
        if (!rst_n)
            train_clocks <= 16'd0;
        else if ((start_train || start_zq) && state == IDLE)
            train_clocks <= 16'd1;
        else if (training && train_clocks != 16'hFFFF)
            train_clocks <= train_clocks + 16'd1;
    end

    // ZQ search state
    logic [1:0] zq_phase;
    logic [6:0] zq_compares;
    logic [1:0] zq_toggles;
    logic [1:0] zq_previous;
    logic       zq_sample;

    logic       zq_up;
    logic [1:0] zq_step;
    logic       zq_toggled;
    logic [6:0] zq_next_code;
    logic [1:0] zq_next_toggles;

    assign zq_up           = zq_sample ^ zq_swap;
    assign zq_step         = zq_up ? 2'd1 : 2'd2;
    assign zq_toggled      = (zq_previous != 2'd0) && (zq_previous != zq_step);
    assign zq_next_toggles = zq_toggles + {1'b0, zq_toggled};
    assign zq_next_code    = zq_up ? ((zq_search_code == ZQ_MAX) ? ZQ_MAX : zq_search_code + 7'd1)
                                   : ((zq_search_code == 7'd0) ? 7'd0 : zq_search_code - 7'd1);

    // divider: round(2ab / (a + b)) = floor((4ab + a + b) / (2a + 2b))
    logic [4:0]  divide_count;
    logic [15:0] divide_numerator;
    logic [9:0]  divide_denominator;
    logic [8:0]  divide_remainder;
    logic [6:0]  divide_quotient;
    logic [9:0]  divide_trial;
    assign divide_trial = {divide_remainder, divide_numerator[15]};

    // burst engine
    logic [5:0] points;
    logic [5:0] issued;
    logic [5:0] armed;
    logic [5:0] sampled;
    logic [4:0] issue_timer;
    logic [4:0] vref_wait;
    logic [3:0] request_timer;
    logic [8:0] arm_timer;
    logic [2:0] sample_timer;
    logic [7:0] burst_length;
    logic [BYTES-1:0] open_mask;
    logic [3:0] lead_count;

    logic issue_now;
    logic arm_rise;
    logic arm_fall;
    logic sample_now;
    logic [3:0] latency;

    assign latency    = (read_latency == 4'd0) ? 4'd1 : read_latency;
    assign issue_now  = (state == STAGE_RUN || state == READ_RUN) && issued < points
                        && issue_timer == 5'd0 && vref_wait <= {1'b0, latency};
    assign arm_rise   = request_timer == 4'd1;
    assign arm_fall   = arm_timer == 9'd1;
    assign sample_now = sample_timer == 3'd1;
    assign burst_bytes = {1'b0, burst_length, 1'b0} + 10'd2;

    // point result of the byte in training
    logic        point_fresh;
    logic        point_pass;
    logic [2:0]  point_offset;
    logic [2:0]  pass_offset;
    logic        align_fresh;
    logic        align_ok;
    logic [2:0]  align_value;
    logic [15:0] byte_errors;
    logic [15:0] byte_checked;
    assign byte_errors  = run_errors[16*byte_index +: 16];
    assign byte_checked = run_checked[16*byte_index +: 16];

    // sweep bookkeeping
    logic [4:0] run_start;
    logic [5:0] run_length;
    logic [4:0] best_start;
    logic [5:0] best_length;
    logic [4:0] firm_start;
    logic [5:0] firm_length;
    logic [4:0] unclipped_start;
    logic [5:0] unclipped_length;
    logic [4:0] coarse_start;
    logic [5:0] coarse_length;
    logic [7:0] edge_results;
    logic [7:0] inner_left;
    logic [7:0] inner_right;
    logic [6:0] edge_left;
    logic [6:0] edge_right;
    logic       sample_pass;

    assign sample_pass = (stage == WORD) ? (align_fresh && align_ok) : (point_fresh && point_pass);

    function automatic logic [6:0] clamp_code(input logic [8:0] value);
        // value is two's complement
        if (value[8])              return 7'd0;
        else if (value > 9'd127)   return 7'd127;
        else                       return value[6:0];
    endfunction

    // A window is clipped when an edge lies within an eighth of its width of code 0 or 127:
    // 8 left <= right - left, or 8 (127 - right) <= right - left.
    function automatic logic clipped(input logic [6:0] left, input logic [6:0] right);
        logic [10:0] left_nine;
        logic [10:0] right_nine;
        left_nine  = {1'b0, left, 3'b000} + {4'd0, left};
        right_nine = {1'b0, right, 3'b000} + {4'd0, right};
        return left_nine <= {4'd0, right} || right_nine >= 11'd1016 + {4'd0, left};
    endfunction

    // The same rule on a coarse run of points start to end, its edges taken reach codes out:
    // left 4 start - reach, right 4 end + reach, so 32 start <= 4 length - 4 + 10 reach on the
    // left and 1020 <= 4 length + 32 end + 10 reach on the right.
    function automatic logic coarse_clipped(input logic [4:0] start, input logic [5:0] length,
                                            input logic [2:0] reach);
        logic [5:0]  run_end;
        logic [11:0] slack;
        run_end = {1'b0, start} + length - 6'd1;
        slack   = 12'(reach) * 12'd10;
        return {2'd0, start, 5'b00000} + 12'd4 <= {4'd0, length, 2'b00} + slack
               || {4'd0, length, 2'b00} + {1'b0, run_end, 5'b00000} + slack >= 12'd1020;
    endfunction

    function automatic logic [2:0] passes_inward_left(input logic [3:0] results);
        logic [2:0] count;
        count = 3'd0;
        for (int i = 3; i >= 0; i--)
            if (results[i] && count == 3'(3 - i)) count = count + 3'd1;
        return count;
    endfunction

    function automatic logic [2:0] passes_inward_right(input logic [3:0] results);
        logic [2:0] count;
        count = 3'd0;
        for (int i = 0; i < 4; i++)
            if (results[i] && count == 3'(i)) count = count + 3'd1;
        return count;
    endfunction

    // codes of point k
    function automatic logic [6:0] point_strobe(input stage_t kind, input logic [5:0] k,
                                                 input logic [7:0] left, input logic [7:0] right,
                                                 input logic [6:0] current);
        case (kind)
            COARSE:         return {k[4:0], 2'b00};
            FINE, RECENTRE: return (k < 6'd4) ? clamp_code({1'b0, left} - 9'd3 + {3'd0, k})
                                              : clamp_code({1'b0, right} + {3'd0, k} - 9'd4);
            default:        return current;
        endcase
    endfunction

    logic [8:0] fine_left;
    logic [8:0] fine_right;
    logic [6:0] fine_left_code;
    logic [6:0] fine_right_code;
    logic       window_closed;
    logic       window_clipped;
    logic [6:0] strobe_centre;
    logic [5:0] vref_low;
    logic [5:0] vref_high;

    assign fine_left       = {1'b0, inner_left} + 9'd1 - {6'd0, passes_inward_left(edge_results[3:0])};
    assign fine_right      = {1'b0, inner_right} - 9'd1 + {6'd0, passes_inward_right(edge_results[7:4])};
    assign fine_left_code  = clamp_code(fine_left);
    assign fine_right_code = clamp_code(fine_right);

    // A window that reaches code 0 takes fine_left below zero, so the edges compare as signed.
    assign window_closed   = $signed(fine_left) > $signed(fine_right);
    assign window_clipped  = clipped(fine_left_code, fine_right_code);
    assign strobe_centre   = 7'(({1'b0, fine_left_code} + {1'b0, fine_right_code} + 8'd1) >> 1);
    assign vref_low        = {best_start, 1'b0};

    // A run that stays unclipped with its edges 5 codes out cannot be flagged later. Failing
    // that, a run unclipped with its edges 2 codes out, halfway to the failing points, and the
    // longest run of all only when the coarse sweep shows neither.
    assign coarse_start    = (firm_length != 6'd0)      ? firm_start
                           : (unclipped_length != 6'd0) ? unclipped_start : best_start;
    assign coarse_length   = (firm_length != 6'd0)      ? firm_length
                           : (unclipped_length != 6'd0) ? unclipped_length : best_length;
    assign vref_high       = {5'(best_start + best_length[4:0] - 5'd1), 1'b0};

    logic [5:0] next_point;
    assign next_point = armed;

    always_ff @(posedge clk) begin
        if (!rst_n) begin
            state          <= IDLE;
            stage          <= COARSE;
            train_all      <= 1'b0;
            byte_index     <= '0;
            training       <= 1'b0;
            zq_running     <= 1'b0;
            read_busy      <= 1'b0;
            train_done     <= 1'b0;
            flags          <= 11'd0;
            zq_searching   <= 1'b0;
            zq_search_code <= ZQ_MID;
            zq_swap        <= 1'b0;
            zq_clk         <= 1'b0;
            zq_phase       <= 2'd0;
            zq_compares    <= 7'd0;
            zq_toggles     <= 2'd0;
            zq_previous    <= 2'd0;
            zq_sample      <= 1'b0;
            zq_write       <= 1'b0;
            zq_value       <= ZQ_MID;
            zq_code_a      <= 7'd0;
            zq_code_b      <= 7'd0;
            divide_count       <= 5'd0;
            divide_numerator   <= 16'd0;
            divide_denominator <= 10'd0;
            divide_remainder   <= 9'd0;
            divide_quotient    <= 7'd0;
            rd_req         <= 1'b0;
            rd_words       <= 8'd0;
            rd_known       <= 1'b0;
            burst_open     <= '0;
            points         <= 6'd0;
            issued         <= 6'd0;
            armed          <= 6'd0;
            sampled        <= 6'd0;
            issue_timer    <= 5'd0;
            vref_wait      <= 5'd0;
            request_timer  <= 4'd0;
            arm_timer      <= 9'd0;
            sample_timer   <= 3'd0;
            burst_length   <= 8'd0;
            open_mask      <= '0;
            lead_count     <= 4'd0;
            point_fresh    <= 1'b0;
            point_pass     <= 1'b0;
            point_offset   <= 3'd0;
            pass_offset    <= 3'd0;
            align_fresh    <= 1'b0;
            align_ok       <= 1'b0;
            align_value    <= 3'd0;
            run_start      <= 5'd0;
            run_length     <= 6'd0;
            best_start     <= 5'd0;
            best_length    <= 6'd0;
            firm_start       <= 5'd0;
            firm_length      <= 6'd0;
            unclipped_start  <= 5'd0;
            unclipped_length <= 6'd0;
            edge_results   <= 8'd0;
            inner_left     <= 8'd0;
            inner_right    <= 8'd0;
            edge_left      <= 7'd0;
            edge_right     <= 7'd0;
            byte_active    <= '0;
            work_strobe    <= 7'd0;
            work_vref      <= VREF_MID;
            strobe_write   <= '0;
            vref_write     <= '0;
            slip_write     <= '0;
            slip_value     <= 3'd0;
            window_write   <= '0;
            strobe_window  <= 14'd0;
            vref_window    <= 12'd0;
        end else begin
            rd_req       <= 1'b0;
            zq_write     <= 1'b0;
            strobe_write <= '0;
            vref_write   <= '0;
            slip_write   <= '0;
            window_write <= '0;
            train_done   <= train_done && !(start_train || start_zq);

            // results of the byte in training
            if (run_done[byte_index]) begin
                point_fresh <= 1'b1;
                // every data bit of the burst's words from bit 0 at the offset
                point_pass   <= (byte_errors == 16'd0)
                                && (byte_checked + {13'd0, run_offset[3*byte_index +: 3]} == SWEEP_BITS);
                point_offset <= run_offset[3*byte_index +: 3];
            end
            if (align_done[byte_index]) begin
                align_fresh <= 1'b1;
                align_ok    <= align_found[byte_index];
                align_value <= align_slip[3*byte_index +: 3];
            end

            // burst engine
            if (issue_timer != 5'd0) issue_timer <= issue_timer - 5'd1;
            if (vref_wait != 5'd0) vref_wait <= vref_wait - 5'd1;
            if (request_timer != 4'd0) request_timer <= request_timer - 4'd1;
            if (arm_timer != 9'd0) arm_timer <= arm_timer - 9'd1;
            if (sample_timer != 3'd0) sample_timer <= sample_timer - 3'd1;

            if (issue_now) begin
                rd_req        <= 1'b1;
                rd_words      <= burst_length;
                rd_known      <= (state == READ_RUN) ? read_known : (stage == WORD);
                issued        <= issued + 6'd1;
                issue_timer   <= ((state == STAGE_RUN && stage == VREF) ? VREF_PERIOD : POINT_PERIOD) - 5'd1;
                request_timer <= latency;
            end

            if (arm_rise) begin
                burst_open <= open_mask;
                arm_timer  <= {1'b0, burst_length} + 9'd4;
                armed      <= armed + 6'd1;
            end

            // the next point's codes go out while the pair is parked
            // The result is taken seven clocks after the window closes, because a burst whose last
            // byte lands just inside the window brings its compare result about five clocks later.
            if (arm_fall) begin
                burst_open   <= '0;
                sample_timer <= 3'd7;
                if (state == STAGE_RUN && next_point < points) begin
                    work_strobe <= point_strobe(stage, next_point, inner_left, inner_right, work_strobe);
                    if (stage == VREF) work_vref <= {next_point[4:0], 1'b0};
                end

                // The VREF sweep's first code goes out after the last fine point, so its wait
                // overlaps the fine step's last result.
                if (state == STAGE_RUN && stage == FINE && next_point == points) begin
                    work_vref <= 6'd0;
                    vref_wait <= VREF_WAIT - 5'd1;
                end
            end

            if (sample_now) begin
                point_fresh <= 1'b0;
                align_fresh <= 1'b0;
                sampled     <= sampled + 6'd1;
                if (state == STAGE_RUN) begin
                    if (sample_pass && stage != WORD) pass_offset <= point_offset;
                    if (stage == COARSE || stage == VREF) begin
                        if (sample_pass) begin
                            run_length <= run_length + 6'd1;
                            if (run_length == 6'd0) run_start <= sampled[4:0];
                            if (run_length + 6'd1 > best_length) begin
                                best_length <= run_length + 6'd1;
                                best_start  <= (run_length == 6'd0) ? sampled[4:0] : run_start;
                            end
                        end else begin
                            run_length <= 6'd0;
                            // Two unclipped runs one UI apart are the same eye, and their lengths
                            // can differ by a point, so a later run must be longer by more than two
                            // points to displace the first.
                            if (stage == COARSE && run_length != 6'd0
                                && !coarse_clipped(run_start, run_length, 3'd5)
                                && (firm_length == 6'd0 || run_length > firm_length + 6'd2)) begin
                                firm_length <= run_length;
                                firm_start  <= run_start;
                            end
                            if (stage == COARSE && run_length != 6'd0
                                && !coarse_clipped(run_start, run_length, 3'd2)
                                && (unclipped_length == 6'd0 || run_length > unclipped_length + 6'd2)) begin
                                unclipped_length <= run_length;
                                unclipped_start  <= run_start;
                            end
                        end
                    end else begin
                        edge_results[sampled[2:0]] <= sample_pass;
                    end
                end
                if (sampled + 6'd1 == points) begin
                    if (state == READ_RUN)  state <= FINISH;
                    if (state == STAGE_RUN) state <= STAGE_EVAL;
                end
            end

            case (state)
                IDLE: begin
                    if (start_train || start_zq) begin
                        train_all      <= start_train;
                        training       <= 1'b1;
                        zq_running     <= 1'b1;
                        flags          <= 11'd0;
                        state          <= ZQ_SEARCH;
                        zq_searching   <= 1'b1;
                        zq_search_code <= ZQ_MID;
                        zq_swap        <= 1'b0;
                        zq_phase       <= 2'd0;
                        zq_compares    <= 7'd0;
                        zq_toggles     <= 2'd0;
                        zq_previous    <= 2'd0;
                    end else if (start_read) begin
                        read_busy    <= 1'b1;
                        state        <= READ_RUN;
                        points       <= 6'd1;
                        issued       <= 6'd0;
                        armed        <= 6'd0;
                        sampled      <= 6'd0;
                        issue_timer  <= 5'd0;
                        burst_length <= (burst_words == 8'd0) ? 8'd1 : burst_words;
                        open_mask    <= '1;
                    end
                end

                // one compare every four clocks: settle, clock, sample, step
                ZQ_SEARCH: begin
                    zq_phase <= zq_phase + 2'd1;
                    if (zq_phase == 2'd1) zq_clk <= 1'b1;
                    if (zq_phase == 2'd2) begin
                        zq_clk    <= 1'b0;
                        zq_sample <= zq_cmp;
                    end
                    if (zq_phase == 2'd3) begin
                        zq_search_code <= zq_next_code;
                        zq_previous    <= zq_step;
                        zq_toggles     <= zq_next_toggles;
                        zq_compares    <= zq_compares + 7'd1;
                        if (zq_next_toggles == 2'd2 || zq_compares + 7'd1 == ZQ_COMPARES) begin
                            if (zq_swap) zq_code_b <= zq_next_code;
                            else         zq_code_a <= zq_next_code;
                            if (zq_next_toggles != 2'd2 || zq_next_code == 7'd0) begin
                                // an open resistor walks to code 0, a pinned search sits at 127
                                zq_searching <= 1'b0;
                                zq_write     <= 1'b1;
                                if (zq_next_code == ZQ_MAX) begin
                                    flags[ZQ_RANGE] <= 1'b1;
                                    zq_value        <= ZQ_MAX;
                                end else begin
                                    flags[(zq_next_toggles == 2'd2) ? ZQ_RANGE : ZQ_TIMEOUT] <= 1'b1;
                                    zq_value <= ZQ_MID;
                                end
                                if (train_all) state <= BYTE_LEAD;
                                else           state <= FINISH;
                                lead_count <= 4'd0;
                                zq_running <= 1'b0;
                            end else if (!zq_swap) begin
                                zq_swap        <= 1'b1;
                                zq_search_code <= ZQ_MID;
                                zq_compares    <= 7'd0;
                                zq_toggles     <= 2'd0;
                                zq_previous    <= 2'd0;
                            end else begin
                                zq_searching <= 1'b0;
                                state        <= ZQ_DIVIDE;
                                divide_count <= 5'd17;
                            end
                        end
                    end
                end

                // The operands are taken from the code registers a clock after the search, so that
                // the product does not follow the search's last step in the same clock.
                ZQ_DIVIDE: begin
                    if (divide_count == 5'd17) begin
                        divide_count       <= 5'd16;
                        divide_numerator   <= {zq_code_a, 2'b00} * {2'b00, zq_code_b}
                                              + {9'd0, zq_code_a} + {9'd0, zq_code_b};
                        divide_denominator <= {2'b00, zq_code_a, 1'b0} + {2'b00, zq_code_b, 1'b0};
                        divide_remainder   <= 9'd0;
                        divide_quotient    <= 7'd0;
                    end else if (divide_count != 5'd0) begin
                        divide_count     <= divide_count - 5'd1;
                        divide_numerator <= {divide_numerator[14:0], 1'b0};
                        if (divide_trial >= divide_denominator) begin
                            divide_remainder <= 9'(divide_trial - divide_denominator);
                            divide_quotient  <= {divide_quotient[5:0], 1'b1};
                        end else begin
                            divide_remainder <= divide_trial[8:0];
                            divide_quotient  <= {divide_quotient[5:0], 1'b0};
                        end
                    end else begin
                        zq_write   <= 1'b1;
                        zq_value   <= divide_quotient;
                        zq_swap    <= 1'b0;
                        zq_running <= 1'b0;
                        if (train_all) state <= BYTE_LEAD;
                        else           state <= FINISH;
                        lead_count <= 4'd0;
                    end
                end

                // rd_en goes high at least six clocks ahead of the first static preamble
                BYTE_LEAD: begin
                    byte_active[byte_index] <= 1'b1;
                    lead_count <= lead_count + 4'd1;
                    if (lead_count + latency >= RD_EN_LEAD) begin
                        state        <= STAGE_RUN;
                        stage        <= COARSE;
                        points       <= 6'd32;
                        issued       <= 6'd0;
                        armed        <= 6'd0;
                        sampled      <= 6'd0;
                        issue_timer  <= 5'd0;
                        burst_length <= SWEEP_WORDS;
                        open_mask    <= '0;
                        open_mask[byte_index] <= 1'b1;
                        work_strobe  <= 7'd0;
                        work_vref    <= VREF_MID;
                        run_length   <= 6'd0;
                        best_length  <= 6'd0;
                        best_start   <= 5'd0;
                        firm_length      <= 6'd0;
                        unclipped_length <= 6'd0;
                    end
                end

                STAGE_RUN, READ_RUN: ;

                STAGE_EVAL: begin
                    state        <= STAGE_RUN;
                    issued       <= 6'd0;
                    armed        <= 6'd0;
                    sampled      <= 6'd0;
                    issue_timer  <= 5'd0;
                    burst_length <= SWEEP_WORDS;
                    run_length   <= 6'd0;
                    best_length  <= 6'd0;
                    best_start   <= 5'd0;
                    firm_length      <= 6'd0;
                    unclipped_length <= 6'd0;
                    case (stage)
                        COARSE: begin
                            if (coarse_length == 6'd0) begin
                                flags[STROBE_FAIL + 3*byte_index] <= 1'b1;
                                state <= BYTE_END;
                            end else begin
                                stage       <= FINE;
                                points      <= 6'd8;
                                inner_left  <= {1'b0, coarse_start, 2'b00};
                                inner_right <= {1'b0, 5'(coarse_start + coarse_length[4:0] - 5'd1), 2'b00};
                                work_strobe <= point_strobe(FINE, 6'd0, {1'b0, coarse_start, 2'b00},
                                                            8'd0, work_strobe);
                            end
                        end
                        FINE: begin
                            if (window_closed) begin
                                flags[RECENTRE_FAIL] <= 1'b1;
                                state <= BYTE_END;
                            end else begin
                                if (window_clipped) flags[STROBE_CLIPPED + byte_index] <= 1'b1;
                                edge_left   <= fine_left_code;
                                edge_right  <= fine_right_code;
                                work_strobe <= strobe_centre;
                                strobe_write[byte_index] <= 1'b1;
                                stage       <= VREF;
                                points      <= 6'd32;
                                work_vref   <= 6'd0;
                            end
                        end
                        VREF: begin
                            if (best_length == 6'd0) begin
                                flags[VREF_FAIL + 3*byte_index] <= 1'b1;
                                state <= BYTE_END;
                            end else begin
                                work_vref   <= 6'((7'(vref_low) + 7'(vref_high)) >> 1);
                                vref_wait   <= VREF_WAIT - 5'd1;
                                vref_write[byte_index] <= 1'b1;
                                vref_window <= {vref_high, vref_low};
                                stage       <= RECENTRE;
                                points      <= 6'd8;
                                inner_left  <= {1'b0, edge_left} + 8'd1;
                                inner_right <= {1'b0, edge_right} - 8'd1;
                                work_strobe <= point_strobe(RECENTRE, 6'd0, {1'b0, edge_left} + 8'd1,
                                                            8'd0, work_strobe);
                            end
                        end
                        RECENTRE: begin
                            if (window_closed) begin
                                flags[RECENTRE_FAIL] <= 1'b1;
                                state <= BYTE_END;
                            end else begin
                                if (window_clipped) flags[STROBE_CLIPPED + byte_index] <= 1'b1;
                                work_strobe   <= strobe_centre;
                                strobe_write[byte_index] <= 1'b1;
                                strobe_window <= {fine_right_code, fine_left_code};
                                window_write[byte_index] <= 1'b1;
                                stage         <= WORD;
                                points        <= 6'd1;
                                burst_length  <= KNOWN_WORDS;
                            end
                        end
                        // the known word must sit where the PRBS compare put data bit 0
                        default: begin
                            if (edge_results[0] && align_value == pass_offset) begin
                                slip_value <= align_value;
                                slip_write[byte_index] <= 1'b1;
                            end else begin
                                flags[WORD_FAIL + 3*byte_index] <= 1'b1;
                            end
                            state <= BYTE_END;
                        end
                    endcase
                end

                BYTE_END: begin
                    byte_active <= '0;
                    if (32'(byte_index) == BYTES - 1) begin
                        state <= FINISH;
                    end else begin
                        byte_index <= byte_index + 1'b1;
                        lead_count <= 4'd0;
                        state      <= BYTE_LEAD;
                    end
                end

                FINISH: begin
                    if (training) train_done <= 1'b1;
                    training   <= 1'b0;
                    read_busy  <= 1'b0;
                    byte_index <= '0;
                    state      <= IDLE;
                end

                default: state <= IDLE;
            endcase
        end
    end

endmodule

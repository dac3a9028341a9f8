// Bring-up and test logic of the byte slice. After a start the sequencer calibrates the ZQ leg
// and its replica (zq_cal) and hands the codes to the live legs, then a transmitter sends PRBS7
// and strobe until software releases it, while a receiver waits until software says its partner
// is sending, trains Vref (vref_train) and then the strobe delay (timing_train), and counts PRBS7
// errors per DQ. Every wait has a time-out that ends in an error flag with the phase in STATUS,
// and a setting change sends a receiver back to both trainings. While the byte sends or carries
// traffic, the ZQ leg is calibrated again every zq_interval cycles and each live code moves at
// most one step toward the new result.
module byte_ctrl #(
    parameter int ZQ_TIMEOUT      = 2048,
    parameter int PARTNER_TIMEOUT = 65536,
    parameter int TRAIN_TIMEOUT   = 16384,
    parameter int TIMING_TIMEOUT  = 16384
) (
    input  logic         clk,
    input  logic         rst_n,

    // register port
    input  logic [7:0]   paddr,
    input  logic         pwrite,
    /* verilator lint_off UNUSEDSIGNAL */
    // bits that no register holds
    input  logic [31:0]  pwdata,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [31:0]  prdata,
    input  logic         psel,
    input  logic         penable,
    output logic         pready,

    // analog controls
    output logic [5:0]   pd_code,
    output logic [5:0]   pu_code,
    output logic [6:0]   vref_code,
    output logic [7:0]   trim_code,
    output logic [39:0]  deskew_code,
    output logic [5:0]   zq_pd_code,
    output logic [5:0]   zq_pu_code,
    output logic         setting,
    output logic         odt_en,
    output logic         zq_phase,
    output logic         zq_clk,
    input  logic         zq_out,

    // words to and from the gearboxes, DQ k in bits 16k+15:16k
    output logic [127:0] tx_data,
    input  logic [127:0] rx_data,
    output logic         strobe_en
);

    // register map
    localparam logic [7:0] ADDR_CTRL   = 8'h00;
    localparam logic [7:0] ADDR_CODES  = 8'h04;
    localparam logic [7:0] ADDR_STATUS = 8'h08;
    localparam logic [7:0] ADDR_ZQCTRL = 8'h0C;
    localparam logic [7:0] ADDR_ERRCNT = 8'h10;
    localparam logic [7:0] ADDR_ZQSTAT = 8'h30;
    localparam logic [7:0] ADDR_TRIM   = 8'h34;
    localparam logic [7:0] ADDR_DESKEW = 8'h38;
    localparam logic [7:0] ADDR_CENTRE = 8'h40;
    localparam logic [7:0] ADDR_TIMING = 8'h48;
    localparam logic [7:0] ADDR_SCAN   = 8'h4C;
    localparam logic [7:0] ADDR_POINT  = 8'h50;

    localparam logic [19:0] INTERVAL_RESET = 20'd100000;

    // time-out phases in STATUS
    localparam logic [2:0] PHASE_NONE     = 3'd0;
    localparam logic [2:0] PHASE_ZQ_PD    = 3'd1;
    localparam logic [2:0] PHASE_ZQ_PU    = 3'd2;
    localparam logic [2:0] PHASE_PARTNER  = 3'd3;
    localparam logic [2:0] PHASE_TRAINING = 3'd4;
    localparam logic [2:0] PHASE_TIMING   = 3'd5;

    localparam int TIMER_BITS = 17;

    typedef enum logic [2:0] {
        IDLE,
        ZQ_PD,
        ZQ_PU,
        SEND,
        WAIT_PARTNER,
        TRAIN,
        TRAFFIC,
        HALTED
    } state_t;

    // lane seeds (lane 0 rightmost), all different so that neighbours never send the same pattern
    localparam logic [55:0] SEEDS = {7'h0E, 7'h71, 7'h2B, 7'h66, 7'h1A, 7'h55, 7'h3C, 7'h7F};

    state_t                  state;
    logic [TIMER_BITS-1:0]   timer;
    logic                    timed_out;

    logic                    ctrl_short;
    logic                    ctrl_odt;
    logic                    ctrl_prbs;
    logic                    ctrl_transmitter;
    logic                    ctrl_partner;
    logic                    ctrl_release;
    logic                    trained_short;

    logic                    zq_done;
    logic                    zq_error;
    logic                    train_done;
    logic                    train_error;
    logic                    timing_done;
    logic                    timing_error;
    logic [2:0]              timeout_phase;

    logic                    write_access;
    logic                    start;
    logic                    codes_write;
    logic                    trim_write;
    logic [7:0]              errcnt_clear;

    logic                    zq_result;
    logic                    zq_enable;
    logic                    cal_phase;
    logic                    cal_done;
    logic                    bring_up_done;

    logic [19:0]             zq_interval;
    logic [19:0]             update_timer;
    logic [10:0]             update_elapsed;
    logic                    update_allowed;
    logic                    update_due;
    logic                    updating;
    logic                    update_done;
    logic                    update_failed;
    logic [7:0]              update_count;
    logic [7:0]              failure_count;

    logic                    train_enable;
    logic [6:0]              train_code;
    logic                    train_resync;
    logic                    train_done_pulse;
    logic                    train_fail;
    logic                    vref_trained;

    logic                    timing_enable;
    logic [7:0]              timing_code;
    logic                    timing_resync;
    logic                    timing_finished;
    logic                    timing_failed;
    logic [63:0]             centres;
    logic [31:0]             centres_low;
    logic [31:0]             centres_high;
    logic [7:0]              no_window;
    logic [3:0]              timing_zones;
    logic [7:0]              timing_width;

    logic [4:0]              deskew [8];

    logic [6:0]              scan_vref_step;
    logic [7:0]              scan_trim_step;
    logic [7:0]              scan_words;
    logic                    scan_start;
    logic                    scan_allowed;
    logic                    scan_taken;
    logic                    scan_active;
    logic [6:0]              scan_vref;
    logic [7:0]              scan_trim;
    logic                    scan_resync;
    logic                    point_valid;
    logic [15:0]             point_count;
    logic [6:0]              point_vref;
    logic [7:0]              point_trim;
    logic                    scan_done;

    logic                    sending;
    logic                    checking;
    logic                    counting;
    logic                    traffic_start;
    logic [7:0]              lane_resync;
    logic [39:0]             lane_errors;
    logic [7:0]              lane_valid;
    logic [15:0]             error_count [8];

    // register writes
    assign write_access = psel && penable && pwrite;
    assign start = write_access && (paddr == ADDR_CTRL) && pwdata[2];
    assign codes_write = write_access && (paddr == ADDR_CODES);
    assign trim_write = write_access && (paddr == ADDR_TRIM);
    assign scan_start = write_access && (paddr == ADDR_SCAN) && pwdata[24];
    assign scan_taken = psel && penable && !pwrite && (paddr == ADDR_POINT) && point_valid;

    for (genvar lane = 0; lane < 8; lane++) begin : g_clear
        assign errcnt_clear[lane] = write_access && (paddr == ADDR_ERRCNT + 8'(4 * lane));
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            zq_interval <= INTERVAL_RESET;
        end else if (write_access && paddr == ADDR_ZQCTRL) begin
            zq_interval <= pwdata[19:0];
        end
    end

    // deskew codes of the partner's transmit lanes, DQ k on bits 5k+4:5k
    for (genvar lane = 0; lane < 8; lane++) begin : g_deskew
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                deskew[lane] <= 5'd16;
            end else if (write_access && paddr == ADDR_DESKEW + 8'(4 * (lane / 4))) begin
                deskew[lane] <= pwdata[8 * (lane % 4) +: 5];
            end
        end
        assign deskew_code[5 * lane +: 5] = deskew[lane];
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            scan_vref_step <= 7'd8;
            scan_trim_step <= 8'd8;
            scan_words     <= 8'd32;
        end else if (write_access && paddr == ADDR_SCAN) begin
            scan_vref_step <= pwdata[6:0];
            scan_trim_step <= pwdata[15:8];
            scan_words     <= pwdata[23:16];
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ctrl_short       <= 1'b0;
            ctrl_odt         <= 1'b0;
            ctrl_prbs        <= 1'b0;
            ctrl_transmitter <= 1'b0;
            ctrl_partner     <= 1'b0;
            ctrl_release     <= 1'b0;
        end else if (write_access && paddr == ADDR_CTRL) begin
            ctrl_short       <= pwdata[0];
            ctrl_odt         <= pwdata[1];
            ctrl_prbs        <= pwdata[3];
            ctrl_transmitter <= pwdata[4];
            ctrl_partner     <= pwdata[5];
            ctrl_release     <= pwdata[6];
        end
    end

    // register reads
    always_comb begin
        prdata = 32'd0;
        if (psel) begin
            case (paddr)
                ADDR_CTRL: prdata = {25'd0, ctrl_release, ctrl_partner, ctrl_transmitter,
                                     ctrl_prbs, 1'b0, ctrl_odt, ctrl_short};
                ADDR_CODES: prdata = {9'd0, vref_code, 2'd0, pu_code, 2'd0, pd_code};
                ADDR_STATUS: prdata = {16'd0, scan_done, scan_active, timing_error, timing_done,
                                       1'b0, state, 1'b0, timeout_phase,
                                       train_error, train_done, zq_error, zq_done};
                ADDR_ZQCTRL: prdata = {12'd0, zq_interval};
                ADDR_ZQSTAT: prdata = {failure_count, update_count, 2'd0, zq_pu_code, 2'd0, zq_pd_code};
                ADDR_TRIM: prdata = {24'd0, trim_code};
                ADDR_DESKEW: prdata = {3'd0, deskew[3], 3'd0, deskew[2], 3'd0, deskew[1], 3'd0, deskew[0]};
                ADDR_DESKEW + 8'd4: prdata = {3'd0, deskew[7], 3'd0, deskew[6], 3'd0, deskew[5],
                                              3'd0, deskew[4]};
                ADDR_CENTRE: prdata = centres_low;
                ADDR_CENTRE + 8'd4: prdata = centres_high;
                ADDR_TIMING: prdata = {8'd0, timing_width, 4'd0, timing_zones, no_window};
                ADDR_SCAN: prdata = {8'd0, scan_words, scan_trim_step, 1'b0, scan_vref_step};
                ADDR_POINT: prdata = {point_valid, point_vref, point_trim, point_count};
                default: begin
                    for (int lane = 0; lane < 8; lane++) begin
                        if (paddr == ADDR_ERRCNT + 8'(4 * lane)) begin
                            prdata = {16'd0, error_count[lane]};
                        end
                    end
                end
            endcase
        end
    end

    assign pready = 1'b1;
    assign setting = ctrl_short;
    assign odt_en = ctrl_odt;

    // ZQ comparator result, asynchronous to clk
    sync2 u_zq_sync (
        .clk   (clk),
        .rst_n (rst_n),
        .d     (zq_out),
        .q     (zq_result)
    );

    // The search drives only the ZQ leg and its replica, never the live codes, so traffic runs on
    // through a background update and a CODES write can't land in a running search.
    assign zq_enable = (state == ZQ_PD) || (state == ZQ_PU) || updating;

    zq_cal u_zq (
        .clk     (clk),
        .rst_n   (rst_n),
        .enable  (zq_enable),
        .restart (start),
        .result  (zq_result),
        .phase   (cal_phase),
        .zq_clk  (zq_clk),
        .pd_code (zq_pd_code),
        .pu_code (zq_pu_code),
        .done    (cal_done)
    );

    assign zq_phase = cal_phase;
    assign bring_up_done = (state == ZQ_PU) && cal_done && !timed_out && !start;

    // background update
    // The timer runs from one launch to the next, so updates come every zq_interval cycles
    // unless a search takes longer. A search gets ZQ_TIMEOUT cycles for both phases; one that
    // finds no crossing in that time moves no code and is counted as a failure.
    assign update_allowed = zq_done && (state == SEND || state == TRAFFIC) && zq_interval != 20'd0;
    assign update_due = update_timer >= zq_interval - 20'd1;
    assign update_done = updating && cal_done;
    assign update_failed = updating && !cal_done && update_elapsed == 11'(ZQ_TIMEOUT - 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            updating       <= 1'b0;
            update_timer   <= 20'd0;
            update_elapsed <= 11'd0;
            update_count   <= 8'd0;
            failure_count  <= 8'd0;
        end else if (start) begin
            updating       <= 1'b0;
            update_timer   <= 20'd0;
            update_count   <= 8'd0;
            failure_count  <= 8'd0;
        end else if (!update_allowed) begin
            updating     <= 1'b0;
            update_timer <= 20'd0;
        end else if (updating) begin
            update_timer   <= update_timer + 20'd1;
            update_elapsed <= update_elapsed + 11'd1;
            if (update_done) begin
                updating <= 1'b0;
                if (update_count != 8'hFF) update_count <= update_count + 8'd1;
            end else if (update_failed) begin
                updating <= 1'b0;
                if (failure_count != 8'hFF) failure_count <= failure_count + 8'd1;
            end
        end else if (update_due) begin
            updating       <= 1'b1;
            update_timer   <= 20'd0;
            update_elapsed <= 11'd0;
        end else begin
            update_timer <= update_timer + 20'd1;
        end
    end

    // Vref training, then timing training
    assign train_enable = (state == TRAIN) && !vref_trained;

    vref_train u_vref (
        .clk         (clk),
        .rst_n       (rst_n),
        .enable      (train_enable),
        .lane_errors (lane_errors),
        .lane_valid  (lane_valid),
        .code        (train_code),
        .resync      (train_resync),
        .done        (train_done_pulse),
        .fail        (train_fail)
    );

    assign timing_enable = (state == TRAIN) && vref_trained;
    assign centres_low = centres[31:0];
    assign centres_high = centres[63:32];

    timing_train u_timing (
        .clk         (clk),
        .rst_n       (rst_n),
        .enable      (timing_enable),
        .kept        (trim_code),
        .lane_errors (lane_errors),
        .lane_valid  (lane_valid),
        .code        (timing_code),
        .resync      (timing_resync),
        .done        (timing_finished),
        .error       (timing_failed),
        .centres     (centres),
        .no_window   (no_window),
        .zones       (timing_zones),
        .width       (timing_width)
    );

    // eye scan, only for a receiver in traffic
    // The scan takes its steps and words from the write that starts it, because the SCAN
    // fields load on the same edge as the start.
    assign scan_allowed = !ctrl_transmitter && state == TRAFFIC && !start;

    eye_scan u_scan (
        .clk          (clk),
        .rst_n        (rst_n),
        .allowed      (scan_allowed),
        .start        (scan_start),
        .vref_step    (pwdata[6:0]),
        .trim_step    (pwdata[15:8]),
        .words        (pwdata[23:16]),
        .vref_live    (vref_code),
        .trim_live    (trim_code),
        .taken        (scan_taken),
        .lane_errors  (lane_errors),
        .lane_valid   (lane_valid),
        .active       (scan_active),
        .vref_code    (scan_vref),
        .trim_code    (scan_trim),
        .resync       (scan_resync),
        .result_valid (point_valid),
        .result_count (point_count),
        .result_vref  (point_vref),
        .result_trim  (point_trim),
        .finished     (scan_done)
    );

    function automatic logic [5:0] step_toward(input logic [5:0] live, input logic [5:0] target);
        if (target > live) return live + 6'd1;
        if (target < live) return live - 6'd1;
        return live;
    endfunction

    // live codes: a register write, then the bring-up result, a background step, the scan or
    // training
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pd_code   <= 6'd38;
            pu_code   <= 6'd38;
            vref_code <= 7'd106;
            trim_code <= 8'd0;
        end else begin
            if (codes_write) begin
                pd_code   <= pwdata[5:0];
                pu_code   <= pwdata[13:8];
                vref_code <= pwdata[22:16];
            end
            if (trim_write) begin
                trim_code <= pwdata[7:0];
            end
            if (bring_up_done) begin
                pd_code <= zq_pd_code;
                pu_code <= zq_pu_code;
            end
            if (update_done) begin
                pd_code <= step_toward(pd_code, zq_pd_code);
                pu_code <= step_toward(pu_code, zq_pu_code);
            end
            if (scan_active) begin
                vref_code <= scan_vref;
                trim_code <= scan_trim;
            end
            if (train_enable) begin
                vref_code <= train_code;
            end
            if (timing_enable) begin
                trim_code <= timing_code;
            end
        end
    end

    // sequencer
    assign timed_out = (state == ZQ_PD && timer == TIMER_BITS'(ZQ_TIMEOUT - 1))
                    || (state == ZQ_PU && timer == TIMER_BITS'(ZQ_TIMEOUT - 1))
                    || (state == WAIT_PARTNER && timer == TIMER_BITS'(PARTNER_TIMEOUT - 1))
                    || (state == TRAIN && !vref_trained && timer == TIMER_BITS'(TRAIN_TIMEOUT - 1))
                    || (state == TRAIN && vref_trained && timer == TIMER_BITS'(TIMING_TIMEOUT - 1));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state         <= IDLE;
            timer         <= '0;
            trained_short <= 1'b0;
            zq_done       <= 1'b0;
            zq_error      <= 1'b0;
            train_done    <= 1'b0;
            train_error   <= 1'b0;
            vref_trained  <= 1'b0;
            timing_done   <= 1'b0;
            timing_error  <= 1'b0;
            timeout_phase <= PHASE_NONE;
        end else if (start) begin
            state         <= ZQ_PD;
            timer         <= '0;
            zq_done       <= 1'b0;
            zq_error      <= 1'b0;
            train_done    <= 1'b0;
            train_error   <= 1'b0;
            vref_trained  <= 1'b0;
            timing_done   <= 1'b0;
            timing_error  <= 1'b0;
            timeout_phase <= PHASE_NONE;
        end else begin
            timer <= timer + 1'b1;
            case (state)
                ZQ_PD: begin
                    if (timed_out) begin
                        state         <= HALTED;
                        zq_error      <= 1'b1;
                        timeout_phase <= PHASE_ZQ_PD;
                    end else if (cal_phase) begin
                        state <= ZQ_PU;
                        timer <= '0;
                    end
                end

                ZQ_PU: begin
                    if (timed_out) begin
                        state         <= HALTED;
                        zq_error      <= 1'b1;
                        timeout_phase <= PHASE_ZQ_PU;
                    end else if (bring_up_done) begin
                        state   <= WAIT_PARTNER;
                        timer   <= '0;
                        zq_done <= 1'b1;
                        if (ctrl_transmitter) begin
                            state <= SEND;
                        end
                    end
                end

                SEND: begin
                    if (ctrl_release) begin
                        state <= TRAFFIC;
                    end
                end

                WAIT_PARTNER: begin
                    if (timed_out) begin
                        state         <= HALTED;
                        train_error   <= 1'b1;
                        timeout_phase <= PHASE_PARTNER;
                    end else if (ctrl_partner) begin
                        state         <= TRAIN;
                        timer         <= '0;
                        trained_short <= ctrl_short;
                        vref_trained  <= 1'b0;
                    end
                end

                TRAIN: begin
                    if (ctrl_short != trained_short) begin
                        state <= WAIT_PARTNER;
                        timer <= '0;
                    end else if (timed_out && !vref_trained) begin
                        state         <= HALTED;
                        train_error   <= 1'b1;
                        timeout_phase <= PHASE_TRAINING;
                    end else if (timed_out) begin
                        state         <= HALTED;
                        timing_error  <= 1'b1;
                        timeout_phase <= PHASE_TIMING;
                    end else if (train_fail) begin
                        state       <= HALTED;
                        train_error <= 1'b1;
                    end else if (train_done_pulse && !vref_trained) begin
                        vref_trained <= 1'b1;
                        timer        <= '0;
                    end else if (timing_finished) begin
                        // a failed timing training keeps its code and goes on to traffic
                        state        <= TRAFFIC;
                        train_done   <= 1'b1;
                        timing_done  <= !timing_failed;
                        timing_error <= timing_failed;
                    end
                end

                TRAFFIC: begin
                    // a receiver retrains after every setting change
                    if (!ctrl_transmitter && ctrl_short != trained_short) begin
                        state        <= WAIT_PARTNER;
                        timer        <= '0;
                        train_done   <= 1'b0;
                        timing_done  <= 1'b0;
                        timing_error <= 1'b0;
                    end
                end

                default: begin
                    timer <= '0;
                end
            endcase
        end
    end

    // transmit
    assign sending = (state == SEND) || (state == TRAFFIC && ctrl_transmitter && ctrl_prbs);
    assign strobe_en = sending;

    for (genvar lane = 0; lane < 8; lane++) begin : g_lane
        prbs7_gen #(
            .SEED (SEEDS[7 * lane +: 7])
        ) u_gen (
            .clk    (clk),
            .rst_n  (rst_n),
            .enable (sending),
            .word   (tx_data[16 * lane +: 16])
        );

        prbs7_check u_check (
            .clk    (clk),
            .rst_n  (rst_n),
            .enable (checking),
            .resync (lane_resync[lane]),
            .word   (rx_data[16 * lane +: 16]),
            .errors (lane_errors[5 * lane +: 5]),
            .valid  (lane_valid[lane])
        );
    end

    // receive checks and error counters
    // Traffic goes on from timing training's checking pass with the checkers locked, so its
    // start clears the counts but reseeds nothing. An ERRCNT write reseeds its own checker. The
    // counts stop while a scan moves the codes, and go on from its closing reseed.
    assign checking = !ctrl_transmitter && (state == TRAIN || state == TRAFFIC);
    assign counting = !ctrl_transmitter && state == TRAFFIC && ctrl_prbs && !scan_active;
    assign traffic_start = (state == TRAIN) && vref_trained && timing_finished;
    assign lane_resync = {8{train_resync | timing_resync | scan_resync}} | errcnt_clear;

    for (genvar lane = 0; lane < 8; lane++) begin : g_count
        always_ff @(posedge clk or negedge rst_n) begin
            if (!rst_n) begin
                error_count[lane] <= 16'd0;
            end else if (start || errcnt_clear[lane] || traffic_start) begin
                error_count[lane] <= 16'd0;
            end else if (counting && lane_valid[lane]) begin
                if (error_count[lane] > 16'hFFFF - 16'd31) begin
                    error_count[lane] <= 16'hFFFF;
                end else begin
                    error_count[lane] <= error_count[lane] + {11'd0, lane_errors[5 * lane +: 5]};
                end
            end
        end
    end

endmodule

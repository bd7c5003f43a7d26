module gaincal_engine (
    input  logic            clk,
    input  logic            rst_n,
    input  logic            cal_start,
    input  logic            coef_load,
    input  logic            coef_data,
    input  logic [6:1]      hi,
    input  logic [6:1]      lo,
    input  logic [2:0]      flash,
    output logic [7:0]      code,
    output logic            valid,
    output logic            cal_busy,
    output logic            cal_done,
    output logic [2:0]      cal_stage,
    output logic [6:1]      force_en,
    output logic [6:1]      force_dh,
    output logic [6:1]      force_dl,
    output logic [6:1]      cal_en,
    output logic [6:1]      cal_sign
);

    // conversions a stage spends before and after its 256 measured ones
    localparam int FlushCount = 4;
    localparam int DrainCount = 6;

    logic [6:1][19:0] dp;
    logic [6:1][19:0] dm;
    logic [6:1][17:0] gain;
    logic [23:0]      scale;

    logic             write;
    logic [19:0]      estimate_dp;
    logic [19:0]      estimate_dm;
    logic [17:0]      estimate_gain;
    logic [23:0]      estimate_scale;

    // handshakes
    // a coef_load still high when a calibration ends is ignored until it has been seen low,
    // so a load that was refused during the calibration never resumes halfway through its bits
    logic cal_start_q;
    logic load_blocked;
    logic loading;
    logic starting;
    logic idle;

    assign loading = coef_load && !cal_busy && !load_blocked;
    assign starting = idle && cal_start && !cal_start_q && !coef_load;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            cal_start_q <= 1'b0;
            load_blocked <= 1'b0;
        end else begin
            cal_start_q <= cal_start;
            load_blocked <= cal_busy || (load_blocked && coef_load);
        end
    end

    gaincal_coefficients coefficients (
        .clk, .rst_n,
        .shift(loading), .shift_data(coef_data),
        .write, .write_stage(cal_stage),
        .write_dp(estimate_dp), .write_dm(estimate_dm), .write_gain(estimate_gain),
        .write_scale(cal_stage == 3'd1), .write_scale_value(estimate_scale),
        .dp, .dm, .gain, .scale
    );

    // decision alignment
    // sample n reaches the engine at edge n+1 (stages 1, 2), n+2 (3, 4),
    // n+3 (5, 6) and n+4 (flash), and is aligned after edge n+4
    logic [3:0][1:0] hi_12, lo_12;
    logic [2:0][1:0] hi_34, lo_34;
    logic [1:0][1:0] hi_56, lo_56;
    logic [2:0]      flash_q;
    logic [6:1]      hi_aligned, lo_aligned;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hi_12 <= '0;
            lo_12 <= '0;
            hi_34 <= '0;
            lo_34 <= '0;
            hi_56 <= '0;
            lo_56 <= '0;
            flash_q <= '0;
        end else begin
            hi_12 <= {hi_12[2:0], hi[2:1]};
            lo_12 <= {lo_12[2:0], lo[2:1]};
            hi_34 <= {hi_34[1:0], hi[4:3]};
            lo_34 <= {lo_34[1:0], lo[4:3]};
            hi_56 <= {hi_56[0], hi[6:5]};
            lo_56 <= {lo_56[0], lo[6:5]};
            flash_q <= flash;
        end
    end

    assign hi_aligned = {hi_56[1], hi_34[2], hi_12[3]};
    assign lo_aligned = {lo_56[1], lo_34[2], lo_12[3]};

    // correction
    logic [7:0] code_next;
    logic [2:0] fill;

    // while a stage calibrates, X leaves out that stage and the ones in front and is the
    // estimator's B; the code is not valid then
    logic signed [25:0] x;

    gaincal_correction correction (
        .hi(hi_aligned), .lo(lo_aligned), .flash(flash_q), .skip(cal_stage),
        .dp, .dm, .scale, .x, .code(code_next)
    );

    // a load or a calibration restarts the fill, because the samples in the pipeline were
    // corrected with half-loaded registers or taken with stages forced or passing
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= 8'd0;
            valid <= 1'b0;
            fill <= 3'd0;
        end else begin
            code <= code_next;
            if (loading || starting || cal_busy) begin
                valid <= 1'b0;
                fill <= 3'd0;
            end else begin
                valid <= (fill == 3'd4);
                if (fill != 3'd4)
                    fill <= fill + 3'd1;
            end
        end
    end

    // calibration sequencer
    typedef enum logic [2:0] {Idle, Flush, Measure, Drain, Start, Wait} state_t;

    state_t      state;
    logic [7:0]  count;
    logic        estimator_start;
    logic        estimator_busy;
    logic        estimator_done;
    logic        last_stage;

    // a measured conversion is (sign, slot): sign 0 pairs d 0 with d +1, sign 1
    // pairs d 0 with d -1, and slot follows ABBA within each 128 conversions
    logic        sign, slot;
    logic        finishing;

    assign sign = count[7];
    assign slot = count[0] ^ count[1];
    assign last_stage = (cal_stage == 3'd1);
    assign write = (state == Wait) && !estimator_start && !estimator_busy && estimator_done;
    assign finishing = write && last_stage;
    assign idle = (state == Idle);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= Idle;
            count <= '0;
            cal_stage <= '0;
            cal_busy <= 1'b0;
            cal_done <= 1'b0;
            estimator_start <= 1'b0;
        end else begin
            estimator_start <= 1'b0;
            case (state)
                Idle: begin
                    if (loading)
                        cal_done <= 1'b0;
                    if (starting) begin
                        cal_stage <= 3'd6;
                        cal_busy <= 1'b1;
                        cal_done <= 1'b0;
                        count <= '0;
                        state <= Flush;
                    end
                end

                Flush: begin
                    count <= count + 8'd1;
                    if (count == 8'(FlushCount - 1)) begin
                        count <= '0;
                        state <= Measure;
                    end
                end

                Measure: begin
                    count <= count + 8'd1;
                    if (count == 8'd255) begin
                        count <= '0;
                        state <= Drain;
                    end
                end

                Drain: begin
                    count <= count + 8'd1;
                    if (count == 8'(DrainCount - 1)) begin
                        count <= '0;
                        estimator_start <= 1'b1;
                        state <= Start;
                    end
                end

                // the estimator sees start one edge later, so its done flag is stale until then
                Start: state <= Wait;

                Wait: begin
                    if (write) begin
                        if (last_stage) begin
                            cal_stage <= '0;
                            cal_busy <= 1'b0;
                            cal_done <= 1'b1;
                            state <= Idle;
                        end else begin
                            cal_stage <= cal_stage - 3'd1;
                            state <= Flush;
                        end
                    end
                end

                default: state <= Idle;
            endcase
        end
    end

    // stage settings, issued on clk and latched by each stage while it samples
    // stages in front of the one measured pass, the ones behind convert freely
    logic [6:1] force_en_next, force_dh_next, force_dl_next, cal_en_next, cal_sign_next;
    logic       measure_sign, measure_slot;

    assign measure_sign = (state == Measure) ? sign : 1'b0;
    assign measure_slot = (state == Measure) ? slot : 1'b0;

    always_comb begin
        force_en_next = '0;
        force_dh_next = '0;
        force_dl_next = '0;
        cal_en_next = '0;
        cal_sign_next = '0;
        if (state != Idle && !finishing) begin
            for (int k = 1; k <= 6; k++) begin
                if (3'(k) < cal_stage) begin
                    force_en_next[k] = 1'b1;
                    force_dh_next[k] = 1'b1;
                end else if (3'(k) == cal_stage) begin
                    force_en_next[k] = 1'b1;
                    cal_en_next[k] = 1'b1;
                    cal_sign_next[k] = measure_sign;
                    // slot 1 forces d +1 (11) with sign 0 and d -1 (00) with sign 1, slot 0 forces d 0 (01)
                    force_dh_next[k] = measure_slot && !measure_sign;
                    force_dl_next[k] = !(measure_slot && measure_sign);
                end
            end
        end
    end

    // each issued setting carries a tag {booked, sign, slot}; stage k latches the
    // setting of edge m into sample m - (k-1)/2, and that sample is aligned 4 edges
    // after it was taken, so its tag is 4 - (k-1)/2 edges old when it is read
    logic [2:0]      tag_next;
    logic [4:0][2:0] tags;
    logic [2:0]      booked;

    assign tag_next = {state == Measure, sign, slot};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            force_en <= '0;
            force_dh <= '0;
            force_dl <= '0;
            cal_en <= '0;
            cal_sign <= '0;
            tags <= '0;
        end else begin
            force_en <= force_en_next;
            force_dh <= force_dh_next;
            force_dl <= force_dl_next;
            cal_en <= cal_en_next;
            cal_sign <= cal_sign_next;
            tags <= {tags[3:0], tag_next};
        end
    end

    assign booked = (cal_stage == 3'd1 || cal_stage == 3'd2) ? tags[4] :
                    (cal_stage == 3'd3 || cal_stage == 3'd4) ? tags[3] :
                    (cal_stage == 3'd5 || cal_stage == 3'd6) ? tags[2] : 3'd0;

    // sums in estimator order: (sign 0, d 0), (0, +1), (1, -1), (1, 0)
    logic signed [3:0][31:0] sums;
    logic [1:0]              sum_index;

    assign sum_index = {booked[1], booked[1] ^ booked[0]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            sums <= '0;
        end else if (state == Flush && count == '0) begin
            sums <= '0;
        end else if (booked[2]) begin
            sums[sum_index] <= sums[sum_index] + 32'(x);
        end
    end

    gaincal_estimator estimator (
        .clk, .rst_n, .start(estimator_start), .stage(cal_stage), .gain_in(gain),
        .b_zero_pos(sums[0]), .b_plus(sums[1]), .b_minus(sums[2]), .b_zero_neg(sums[3]),
        .busy(estimator_busy), .done(estimator_done),
        .dp(estimate_dp), .dm(estimate_dm), .gain(estimate_gain), .scale(estimate_scale)
    );

endmodule

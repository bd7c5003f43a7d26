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
    output logic [6:1]      force_en,
    output logic [6:1]      force_dh,
    output logic [6:1]      force_dl,
    output logic [6:1]      cal_en,
    output logic [6:1]      cal_sign
);

    logic [6:1][19:0] dp;
    logic [6:1][19:0] dm;
    logic [6:1][17:0] gain;
    logic [23:0]      scale;

    gaincal_coefficients coefficients (
        .rst_n, .coef_load, .coef_data, .dp, .dm, .gain, .scale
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

    gaincal_correction correction (
        .hi(hi_aligned), .lo(lo_aligned), .flash(flash_q),
        .dp, .dm, .scale, .code(code_next)
    );

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code <= 8'd0;
            valid <= 1'b0;
            fill <= 3'd0;
        end else begin
            code <= code_next;
            valid <= (fill == 3'd4);
            if (fill != 3'd4)
                fill <= fill + 3'd1;
        end
    end

    // stage controls and calibration status
    // the sequencer is not in this revision, so these stay at their reset values
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            force_en <= '0;
            force_dh <= '0;
            force_dl <= '0;
            cal_en <= '0;
            cal_sign <= '0;
            cal_busy <= 1'b0;
            cal_done <= 1'b0;
        end else begin
            force_en <= '0;
            force_dh <= '0;
            force_dl <= '0;
            cal_en <= '0;
            cal_sign <= '0;
            cal_busy <= 1'b0;
            cal_done <= 1'b0;
        end
    end

endmodule

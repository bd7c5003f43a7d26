module gaincal_estimator (
    input  logic                    clk,
    input  logic                    rst_n,
    input  logic                    start,
    input  logic [2:0]              stage,
    input  logic [6:1][17:0]        gain_in,
    input  logic signed [31:0]      b_zero_pos,
    input  logic signed [31:0]      b_plus,
    input  logic signed [31:0]      b_minus,
    input  logic signed [31:0]      b_zero_neg,
    output logic                    busy,
    output logic                    done,
    output logic [19:0]             dp,
    output logic [19:0]             dm,
    output logic [17:0]             gain,
    output logic [23:0]             scale
);

    // B inputs are the sums of 64 readings with 10 fractional bits,
    // read as averages with 16 fractional bits
    typedef enum logic [3:0] {
        Idle, Product, ProductMultiply, GainStart, GainWait, ScaleLoad, ScaleMultiply, ScaleStart, ScaleWait
    } state_t;

    state_t              state;
    logic [2:0]          index;
    logic [26:0]         product;
    logic                divide_start;
    logic                divide_busy;
    logic [47:0]         numerator;
    logic [31:0]         denominator;
    logic [47:0]         quotient;
    logic [44:0]         multiply;
    logic [4:0]          bit_count;
    logic [27:0]         partial;
    logic [44:0]         multiplied;

    gaincal_divider divider (
        .clk, .rst_n, .start(divide_start), .numerator, .denominator,
        .busy(divide_busy), .quotient
    );

    function automatic logic [19:0] step(input logic signed [31:0] upper, input logic signed [31:0] lower);
        logic signed [32:0] difference;
        logic signed [26:0] rounded;
        difference = 33'(upper) - 33'(lower) + 33'sd32;
        rounded = difference[32:6];
        if (rounded < 0)
            return '0;
        else if (rounded > 27'sd1048575)
            return '1;
        else
            return rounded[19:0];
    endfunction

    // shared shift-add multiplier, product times the 18-bit factor in the low bits of multiply, 18 cycles
    assign partial = {1'b0, multiply[44:18]} + (multiply[0] ? {1'b0, product} : 28'd0);
    assign multiplied = (multiply + 45'd32768) >> 16;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= Idle;
            index <= '0;
            product <= '0;
            dp <= '0;
            dm <= '0;
            gain <= '0;
            scale <= '0;
            busy <= 1'b0;
            done <= 1'b0;
            divide_start <= 1'b0;
            numerator <= '0;
            denominator <= '0;
            multiply <= '0;
            bit_count <= '0;
        end else begin
            divide_start <= 1'b0;
            case (state)
                Idle: begin
                    if (start) begin
                        dp <= step(b_zero_pos, b_plus);
                        dm <= step(b_minus, b_zero_neg);
                        product <= 27'd65536;
                        index <= stage + 3'd1;
                        busy <= 1'b1;
                        done <= 1'b0;
                        state <= Product;
                    end
                end

                // product of the gains behind the stage
                Product: begin
                    if (index == 3'd7 || index == 3'd0) begin
                        // a stage-6 sum of plus or minus 98304 (1.5 steps) means every reading of
                        // that setting fell in an outer flash bin. Its pair keeps the design step,
                        // because the difference falls short by the unknown distance beyond the bin
                        if (stage == 3'd6 && (b_zero_pos == 32'sd98304 || b_plus == -32'sd98304))
                            dp <= 20'd2867;
                        if (stage == 3'd6 && (b_minus == 32'sd98304 || b_zero_neg == -32'sd98304))
                            dm <= 20'd2867;
                        state <= GainStart;
                    end else begin
                        multiply <= {27'd0, gain_in[index]};
                        bit_count <= '0;
                        state <= ProductMultiply;
                    end
                end

                ProductMultiply: begin
                    if (bit_count == 5'd18) begin
                        product <= (multiplied > 45'd134217727) ? 27'd134217727 : multiplied[26:0];
                        index <= index + 3'd1;
                        state <= Product;
                    end else begin
                        multiply <= {partial, multiply[17:1]};
                        bit_count <= bit_count + 5'd1;
                    end
                end

                // G = 3 (Dp + Dm) / (7 P), rounded
                GainStart: begin
                    numerator <= (((48'(dp) + 48'(dm)) * 48'd3) << 23) + 48'(product) * 48'd7;
                    denominator <= 32'(product) * 32'd14;
                    divide_start <= 1'b1;
                    state <= GainWait;
                end

                GainWait: begin
                    if (!divide_start && !divide_busy) begin
                        gain <= (quotient > 48'd262143) ? 18'd262143 : quotient[17:0];
                        state <= ScaleLoad;
                    end
                end

                ScaleLoad: begin
                    multiply <= {27'd0, gain};
                    bit_count <= '0;
                    state <= ScaleMultiply;
                end

                ScaleMultiply: begin
                    if (bit_count == 5'd18) begin
                        state <= ScaleStart;
                    end else begin
                        multiply <= {partial, multiply[17:1]};
                        bit_count <= bit_count + 5'd1;
                    end
                end

                // S = 64 / (G P), rounded
                ScaleStart: begin
                    numerator <= (48'd1 << 47) + 48'(multiplied);
                    denominator <= 32'(multiplied) * 32'd2;
                    divide_start <= 1'b1;
                    state <= ScaleWait;
                end

                ScaleWait: begin
                    if (!divide_start && !divide_busy) begin
                        scale <= (quotient > 48'd16777215) ? 24'd16777215 : quotient[23:0];
                        busy <= 1'b0;
                        done <= 1'b1;
                        state <= Idle;
                    end
                end

                default: state <= Idle;
            endcase
        end
    end

endmodule

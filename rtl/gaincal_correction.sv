module gaincal_correction (
    input  logic [6:1]            hi,
    input  logic [6:1]            lo,
    input  logic [2:0]            flash,
    input  logic [2:0]            skip,
    input  logic [6:1][19:0]      dp,
    input  logic [6:1][19:0]      dm,
    input  logic [23:0]           scale,
    output logic signed [25:0]    x,
    output logic [7:0]            code
);

    logic signed [19:0] x_short;
    logic        [13:0] scale_short;
    logic signed [34:0] product;
    logic signed [16:0] offset;
    logic [1:0]         count;

    assign count = 2'(flash[0]) + 2'(flash[1]) + 2'(flash[2]);

    // X = F + 0.5 + sum of c_k for the stages behind stage skip, 10 fractional bits
    always_comb begin
        x = 26'sd1024 * $signed({24'd0, count}) - 26'sd1536;
        for (int k = 1; k <= 6; k++) begin
            if (3'(k) > skip) begin
                if (hi[k] && lo[k])
                    x = x + $signed({6'd0, dp[k]});
                else if (!hi[k] && !lo[k])
                    x = x - $signed({6'd0, dm[k]});
            end
        end
    end

    // the product keeps 4 fractional bits of X and the top 14 bits of the scale, which costs
    // under 0.05 LSB and halves the multiplier; the result is truncated, so code c covers
    // about c - 128 to c - 127 LSB of input
    assign x_short = x[25:6];
    assign scale_short = scale[23:10];
    assign product = x_short * $signed({1'b0, scale_short});
    assign offset = product[34:18];

    always_comb begin
        if (offset < -17'sd128)
            code = 8'd0;
        else if (offset > 17'sd127)
            code = 8'd255;
        else
            code = 8'(offset + 17'sd128);
    end

endmodule

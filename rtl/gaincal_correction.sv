module gaincal_correction (
    input  logic [6:1]            hi,
    input  logic [6:1]            lo,
    input  logic [2:0]            flash,
    input  logic [6:1][19:0]      dp,
    input  logic [6:1][19:0]      dm,
    input  logic [23:0]           scale,
    output logic [7:0]            code
);

    logic signed [25:0] x;
    logic signed [50:0] product;
    logic signed [16:0] offset;
    logic [1:0]         count;

    assign count = 2'(flash[0]) + 2'(flash[1]) + 2'(flash[2]);

    // X = F + 0.5 + sum of c_k, 10 fractional bits
    always_comb begin
        x = 26'sd1024 * $signed({24'd0, count}) - 26'sd1536;
        for (int k = 1; k <= 6; k++) begin
            if (hi[k] && lo[k])
                x = x + $signed({6'd0, dp[k]});
            else if (!hi[k] && !lo[k])
                x = x - $signed({6'd0, dm[k]});
        end
    end

    // the scaled value is truncated, so code c covers c - 128 to c - 127 LSB of input
    assign product = x * $signed({1'b0, scale});
    assign offset = product[50:34];

    always_comb begin
        if (offset < -17'sd128)
            code = 8'd0;
        else if (offset > 17'sd127)
            code = 8'd255;
        else
            code = 8'(offset + 17'sd128);
    end

endmodule

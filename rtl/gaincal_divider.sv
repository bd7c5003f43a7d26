module gaincal_divider #(
    parameter int NumeratorWidth = 48,
    parameter int DenominatorWidth = 32
) (
    input  logic                            clk,
    input  logic                            rst_n,
    input  logic                            start,
    input  logic [NumeratorWidth-1:0]       numerator,
    input  logic [DenominatorWidth-1:0]     denominator,
    output logic                            busy,
    output logic [NumeratorWidth-1:0]       quotient
);

    localparam int CountWidth = $clog2(NumeratorWidth + 1);

    logic [DenominatorWidth:0]   remainder;
    logic [DenominatorWidth-1:0] divisor;
    logic [CountWidth-1:0]       count;
    logic [DenominatorWidth:0]   trial;

    // restoring division, one quotient bit a cycle; a zero divisor gives all ones
    assign trial = {remainder[DenominatorWidth-1:0], quotient[NumeratorWidth-1]};

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            remainder <= '0;
            divisor <= '0;
            quotient <= '0;
            count <= '0;
            busy <= 1'b0;
        end else if (start && !busy) begin
            remainder <= '0;
            divisor <= denominator;
            quotient <= numerator;
            count <= CountWidth'(NumeratorWidth);
            busy <= 1'b1;
        end else if (busy) begin
            if (trial >= {1'b0, divisor}) begin
                remainder <= trial - {1'b0, divisor};
                quotient <= {quotient[NumeratorWidth-2:0], 1'b1};
            end else begin
                remainder <= trial;
                quotient <= {quotient[NumeratorWidth-2:0], 1'b0};
            end
            count <= count - 1'b1;
            if (count == 1)
                busy <= 1'b0;
        end
    end

endmodule

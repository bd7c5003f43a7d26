// load order is MSB first: Dp1, Dm1, Dp2, Dm2, ... Dp6, Dm6, G1 ... G6, S
//   Dp, Dm  20 bits  unsigned, 10 fractional  flash steps
//   G       18 bits  unsigned, 16 fractional
//   S       24 bits  unsigned, 24 fractional  64 / (G1 * ... * G6)
// a full load is 372 clk edges with shift high, and the registers hold
// partly shifted values until the last edge, so never load while converting

module gaincal_coefficients (
    input  logic                  clk,
    input  logic                  rst_n,
    input  logic                  shift,
    input  logic                  shift_data,
    input  logic                  write,
    input  logic [2:0]            write_stage,
    input  logic [19:0]           write_dp,
    input  logic [19:0]           write_dm,
    input  logic [17:0]           write_gain,
    input  logic                  write_scale,
    input  logic [23:0]           write_scale_value,
    output logic [6:1][19:0]      dp,
    output logic [6:1][19:0]      dm,
    output logic [6:1][17:0]      gain,
    output logic [23:0]           scale
);

    localparam int Width = 12 * 20 + 6 * 18 + 24;

    // design values 2.8 * 2.4^(6-k) and 2.4, rounded
    localparam logic [19:0] D1 = 20'd228304;
    localparam logic [19:0] D2 = 20'd95127;
    localparam logic [19:0] D3 = 20'd39636;
    localparam logic [19:0] D4 = 20'd16515;
    localparam logic [19:0] D5 = 20'd6881;
    localparam logic [19:0] D6 = 20'd2867;
    localparam logic [17:0] G = 18'd157286;

    // the estimator's own rounding of 64 / G^6
    localparam logic [23:0] S = 24'd5618747;

    localparam logic [Width-1:0] Design = {D1, D1, D2, D2, D3, D3, D4, D4, D5, D5, D6, D6,
                                           G, G, G, G, G, G, S};

    logic [Width-1:0] chain;

    // a shift and a write never meet, because the sequencer ignores coef_load while calibrating
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            chain <= Design;
        end else if (shift) begin
            chain <= {chain[Width-2:0], shift_data};
        end else if (write) begin
            for (int k = 1; k <= 6; k++) begin
                if (write_stage == 3'(k)) begin
                    chain[132 + 40 * (6 - k) + 20 +: 20] <= write_dp;
                    chain[132 + 40 * (6 - k) +: 20] <= write_dm;
                    chain[24 + 18 * (6 - k) +: 18] <= write_gain;
                end
            end
            if (write_scale)
                chain[23:0] <= write_scale_value;
        end
    end

    for (genvar k = 1; k <= 6; k++) begin : field
        assign dp[k] = chain[132 + 40 * (6 - k) + 20 +: 20];
        assign dm[k] = chain[132 + 40 * (6 - k) +: 20];
        assign gain[k] = chain[24 + 18 * (6 - k) +: 18];
    end

    assign scale = chain[23:0];

endmodule

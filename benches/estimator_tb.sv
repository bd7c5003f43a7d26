`timescale 1ns / 1ps

module estimator_tb;

    logic                clk = 1'b0;
    logic                rst_n = 1'b1;
    logic                start = 1'b0;
    logic [2:0]          stage = '0;
    logic [6:1][17:0]    gain_in = '0;
    logic signed [31:0]  b_zero_pos = '0, b_plus = '0, b_minus = '0, b_zero_neg = '0;
    logic                busy, done;
    logic [19:0]         dp, dm;
    logic [17:0]         gain;
    logic [23:0]         scale;

    gaincal_estimator dut (
        .clk, .rst_n, .start, .stage, .gain_in, .b_zero_pos, .b_plus, .b_minus, .b_zero_neg,
        .busy, .done, .dp, .dm, .gain, .scale
    );

    always #5 clk = ~clk;

    string  stimulus_path, result_path;
    integer stimulus, result, status, cycles;
    integer stage_value, values [0:9];

    initial begin
        if (!$value$plusargs("stimulus:%s", stimulus_path) || !$value$plusargs("result:%s", result_path))
            $fatal(1, "estimator_tb: needs +stimulus:PATH and +result:PATH");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0)
            $fatal(1, "estimator_tb: cannot open %s", stimulus_path);
        result = $fopen(result_path, "w");

        #2 rst_n = 1'b0;
        #10 rst_n = 1'b1;
        $fdisplay(result, "reset_unknown %0d", $countbits({busy, done, dp, dm, gain, scale}, 1'bx, 1'bz));

        // one line a case: stage, G1 ... G6, then B of (0, 0), (0, +1), (1, -1), (1, 0)
        while (!$feof(stimulus)) begin
            status = $fscanf(stimulus, "%d %d %d %d %d %d %d %d %d %d %d\n", stage_value,
                             values[0], values[1], values[2], values[3], values[4], values[5],
                             values[6], values[7], values[8], values[9]);
            if (status != 11)
                $fatal(1, "estimator_tb: garbled line in %s", stimulus_path);
            @(negedge clk);
            stage = stage_value[2:0];
            for (int k = 1; k <= 6; k++)
                gain_in[k] = values[k - 1][17:0];
            b_zero_pos = values[6];
            b_plus = values[7];
            b_minus = values[8];
            b_zero_neg = values[9];
            start = 1'b1;
            @(negedge clk);
            start = 1'b0;
            cycles = 0;
            while (!done && cycles < 1000) begin
                @(negedge clk);
                cycles++;
            end
            $fdisplay(result, "%0d %0d %0d %0d %0d", dp, dm, gain, scale, cycles);
        end
        $fclose(result);
        $finish;
    end

endmodule

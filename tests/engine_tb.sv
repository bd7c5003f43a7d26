`timescale 1ns / 1ps

module engine_tb;

    logic            clk = 1'b0;
    logic            rst_n = 1'b1;
    logic            cal_start = 1'b0;
    logic            coef_load = 1'b0;
    logic            coef_data = 1'b0;
    logic [6:1]      hi = '0;
    logic [6:1]      lo = '0;
    logic [2:0]      flash = '0;
    logic [7:0]      code;
    logic            valid, cal_busy, cal_done;
    logic [2:0]      cal_stage;
    logic [6:1]      force_en, force_dh, force_dl, cal_en, cal_sign;

    gaincal_engine dut (
        .clk, .rst_n, .cal_start, .coef_load, .coef_data, .hi, .lo, .flash,
        .code, .valid, .cal_busy, .cal_done, .cal_stage,
        .force_en, .force_dh, .force_dl, .cal_en, .cal_sign
    );

    wire [43:0] outputs = {code, valid, cal_busy, cal_done, cal_stage,
                           force_en, force_dh, force_dl, cal_en, cal_sign};

    string  coefficients_path, stimulus_path, result_path;
    integer stimulus, result, status, line, start_line;
    integer hi_value, lo_value, flash_value;
    logic [23:0] words [0:18];

    function automatic int word_width(input int index);
        return index < 12 ? 20 : (index < 18 ? 18 : 24);
    endfunction

    initial begin
        if (!$value$plusargs("stimulus:%s", stimulus_path) || !$value$plusargs("result:%s", result_path))
            $fatal(1, "engine_tb: needs +stimulus:PATH and +result:PATH");
        if (!$value$plusargs("calibrate:%d", start_line))
            start_line = -1;
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0)
            $fatal(1, "engine_tb: cannot open %s", stimulus_path);
        result = $fopen(result_path, "w");

        // reset
        #5 rst_n = 1'b0;
        #5 $fdisplay(result, "reset_unknown %0d", $countbits(outputs, 1'bx, 1'bz));
        #10 rst_n = 1'b1;
        #5 $fdisplay(result, "after_reset_unknown %0d", $countbits(outputs, 1'bx, 1'bz));

        // serial coefficient load, one clk edge a bit
        if ($value$plusargs("coefficients:%s", coefficients_path)) begin
            for (int index = 0; index < 19; index++)
                words[index] = 24'bx;
            $readmemh(coefficients_path, words);
            coef_load = 1'b1;
            for (int index = 0; index < 19; index++)
                for (int bit_index = word_width(index) - 1; bit_index >= 0; bit_index--) begin
                    coef_data = words[index][bit_index];
                    #1 clk = 1'b1;
                    #1 clk = 1'b0;
                end
            coef_load = 1'b0;
        end

        // one line a clock edge: hi, lo and flash as set before that edge
        line = 0;
        while (!$feof(stimulus)) begin
            status = $fscanf(stimulus, "%d %d %d\n", hi_value, lo_value, flash_value);
            if (status != 3)
                $fatal(1, "engine_tb: garbled line in %s", stimulus_path);
            hi = hi_value[5:0];
            lo = lo_value[5:0];
            flash = flash_value[2:0];
            cal_start = (line == start_line);
            #50 clk = 1'b1;
            #1 $fdisplay(result, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", code, valid,
                         $countbits(outputs, 1'bx, 1'bz), cal_busy, cal_done, cal_stage,
                         force_en, force_dh, force_dl, cal_en, cal_sign);
            #49 clk = 1'b0;
            line++;
        end
        $fclose(result);
        $finish;
    end

endmodule

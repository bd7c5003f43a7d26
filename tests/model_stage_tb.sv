`timescale 1ps / 1ps

module model_stage_tb;

    logic       ph1 = 1'b0, ph1e = 1'b0, ph2 = 1'b0, ph2e = 1'b0;
    logic [6:1] force_en = '0, force_dh = '0, force_dl = '0, cal_en = '0, cal_sign = '0;
    logic [6:1] hi, lo;
    logic [2:0] flash;
    real        vin = 0.0;

    model_adc adc (
        .vin, .ph1, .ph1e, .ph2, .ph2e,
        .force_en, .force_dh, .force_dl, .cal_en, .cal_sign,
        .hi, .lo, .flash
    );

    string  stimulus_path, result_path, line;
    integer stimulus, result, count;
    integer enable, high, low, calibrate, sign;
    real    value, idle;

    // one conversion a line: vin and stage 1's force_en, force_dh, force_dl, cal_en, cal_sign
    // one result a line: stage 1's residue in the amplify phase, hi, lo and its output while sampling
    initial begin
        if (!$value$plusargs("stimulus:%s", stimulus_path) || !$value$plusargs("result:%s", result_path))
            $fatal(1, "model_stage_tb: needs +stimulus:PATH and +result:PATH");
        stimulus = $fopen(stimulus_path, "r");
        if (stimulus == 0)
            $fatal(1, "model_stage_tb: cannot open %s", stimulus_path);
        result = $fopen(result_path, "w");

        while ($fgets(line, stimulus) > 0) begin
            count = $sscanf(line, "%f %d %d %d %d %d", value, enable, high, low, calibrate, sign);
            if (count != 6)
                $fatal(1, "model_stage_tb: bad stimulus line %s", line);

            ph1 = 1'b1;
            ph1e = 1'b1;
            #10000;
            vin = value;
            {force_en[1], force_dh[1], force_dl[1], cal_en[1], cal_sign[1]} = {1'(enable), 1'(high), 1'(low),
                                                                               1'(calibrate), 1'(sign)};
            #20000;
            idle = adc.stages[1].residue;
            ph1e = 1'b0;
            #1000 ph1 = 1'b0;

            // a late change must not reach the stage that is amplifying
            {force_en[1], force_dh[1], force_dl[1], cal_en[1], cal_sign[1]} = ~{1'(enable), 1'(high), 1'(low),
                                                                                1'(calibrate), 1'(sign)};
            #2000 ph2 = 1'b1;
            ph2e = 1'b1;
            #30000;
            $fdisplay(result, "%.15e %0d %0d %.15e", adc.stages[1].residue, hi[1], lo[1], idle);
            #30000 ph2e = 1'b0;
            #1000 ph2 = 1'b0;
            #2000;
        end
        $fclose(result);
        $finish;
    end

endmodule

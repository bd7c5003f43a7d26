`timescale 1ps / 1ps

module logic_tb;

    // converter timing, as in the transistor bench
    localparam real Period = 142.857e-9;
    localparam real Half = Period / 2;
    localparam real Gap = 2e-9;
    localparam real Early = 1e-9;
    localparam real ResetTime = 20e-9;
    localparam int  Latency = 5;

    localparam int  TrianglePeriod = 64;
    localparam real TriangleSteps = 1.0;
    localparam int  CalibrationLimit = 4000;
    localparam int  MaxConversions = 8192;
    localparam int  Words = 19;

    logic       ph1, ph1e, ph2, ph2e;
    logic       clk;
    logic       rst_n;
    logic       cal_start = 1'b0;
    logic       coef_load = 1'b0;
    logic       coef_data = 1'b0;
    real        vin = 0.0;

    logic [6:1] hi, lo, force_en, force_dh, force_dl, cal_en, cal_sign;
    logic [2:0] flash;
    logic [7:0] code;
    logic       valid, cal_busy, cal_done;
    logic [2:0] cal_stage;

    gaincal_engine engine (
        .clk, .rst_n, .cal_start, .coef_load, .coef_data, .hi, .lo, .flash,
        .code, .valid, .cal_busy, .cal_done, .cal_stage,
        .force_en, .force_dh, .force_dl, .cal_en, .cal_sign
    );

    model_adc adc (
        .vin, .ph1, .ph1e, .ph2, .ph2e,
        .force_en, .force_dh, .force_dl, .cal_en, .cal_sign,
        .hi, .lo, .flash
    );

    int failures = 0;
    int checks = 0;

    task automatic check(input logic condition, input string message);
        checks++;
        if (!condition) begin
            failures++;
            if (failures <= 20)
                $display("logic_tb: FAIL at %0t ps: %s", $time, message);
        end
    endtask

    task automatic wait_until(input real moment);
        longint target;
        target = longint'(moment * 1e12);
        if (target > $time)
            #(target - $time);
    endtask

    function automatic int conversion_at(input real moment);
        return int'($floor(moment / Period));
    endfunction

    phase_source phases (.ph1, .ph1e, .ph2, .ph2e, .clk);

    // input source, set ahead of stage 1's sampling instant of each conversion
    real levels [0:MaxConversions-1];
    real applied [0:MaxConversions-1];
    logic triangle_on = 1'b0;

    function automatic real triangle(input int n, input real peak_to_peak);
        real phase;
        phase = (n + 0.5) / TrianglePeriod;
        phase = phase - $floor(phase);
        return peak_to_peak / 2 * (4 * (phase > 0.5 ? phase - 0.5 : 0.5 - phase) - 1);
    endfunction

    initial begin
        for (int n = 0; n < MaxConversions; n++)
            levels[n] = 0.0;
        for (int n = 0; n < MaxConversions; n++) begin
            wait_until(n * Period + Period / 8);
            if (triangle_on && cal_stage >= 3'd1 && cal_stage <= 3'd6)
                vin = triangle(n, TriangleSteps * adc.vref / 2 / 2.4 ** (6 - cal_stage));
            else
                vin = levels[n];
            applied[n] = vin;
        end
    end

    // settings each stage really latched, by conversion
    logic [4:0] latched [1:6][0:MaxConversions-1];

    for (genvar k = 1; k <= 6; k++) begin : watch
        wire strobe = k % 2 ? ph1e : ph2e;

        always @(negedge strobe) begin
            int n;
            n = conversion_at($realtime * 1e-12 - (k - 1) * Half);
            if (n >= 0 && n < MaxConversions)
                latched[k][n] = {adc.stages[k].stage.force_en_q, adc.stages[k].stage.force_dh_q,
                                 adc.stages[k].stage.force_dl_q, adc.stages[k].stage.cal_en_q,
                                 adc.stages[k].stage.cal_sign_q};
        end
    end

    // pattern while stage k calibrates: {force_en, force_dh, force_dl, cal_en}
    function automatic logic pattern_holds(input int k, input logic [6:1] en, input logic [6:1] dh,
                                           input logic [6:1] dl, input logic [6:1] ce);
        for (int j = 1; j <= 6; j++) begin
            if (j < k && {en[j], dh[j], dl[j], ce[j]} != 4'b1100)
                return 1'b0;
            if (j == k && {en[j], ce[j]} != 2'b11)
                return 1'b0;
            if (j > k && {en[j], dh[j], dl[j], ce[j]} != 4'b0000)
                return 1'b0;
        end
        return 1'b1;
    endfunction

    // booking and status, sampled before each edge takes effect
    logic       monitoring = 1'b0;
    logic       busy_before = 1'b0;
    logic [2:0] stage_before = '0;
    int         booked [1:6][0:3];
    int         stage_order [$];

    initial
        for (int k = 1; k <= 6; k++)
            for (int index = 0; index < 4; index++)
                booked[k][index] = 0;

    always @(posedge clk) begin
        int k, n;
        logic [4:0] setting;
        logic expected_dh, expected_dl;
        if (monitoring) begin
            busy_before = cal_busy;
            stage_before = cal_stage;
            if (engine.booked[2]) begin
                k = cal_stage;
                n = conversion_at($realtime * 1e-12) - Latency;
                check(k >= 1 && k <= 6 && n >= 0, "a reading booked outside a stage calibration");
                if (k >= 1 && k <= 6 && n >= 0) begin
                    if (booked[k][0] + booked[k][1] + booked[k][2] + booked[k][3] == 0)
                        $display("logic_tb: stage %0d first sample %0d", k, n);
                    booked[k][engine.sum_index]++;
                    setting = latched[k][n];
                    expected_dh = engine.booked[0] && !engine.booked[1];
                    expected_dl = !(engine.booked[0] && engine.booked[1]);
                    check(setting === {1'b1, expected_dh, expected_dl, 1'b1, engine.booked[1]},
                          $sformatf("stage %0d sample %0d latched %b, booked as sign %b slot %b",
                                    k, n, setting, engine.booked[1], engine.booked[0]));
                    for (int j = 1; j <= 6; j++) begin
                        if (j < k)
                            check(latched[j][n][4:1] === 4'b1100,
                                  $sformatf("stage %0d not in pass for sample %0d of stage %0d", j, n, k));
                        if (j > k)
                            check(latched[j][n] === 5'b00000,
                                  $sformatf("stage %0d not free for sample %0d of stage %0d", j, n, k));
                    end
                end
            end
        end
    end

    always @(negedge clk) begin
        if (monitoring) begin
            check($countbits({cal_busy, cal_done, cal_stage, force_en, force_dh, force_dl, cal_en, cal_sign}, 1'bx, 1'bz) == 0,
                  $sformatf("unknown status or stage setting %b %b %b %b %b %b %b %b", cal_busy, cal_done, cal_stage, force_en, force_dh, force_dl, cal_en, cal_sign));
            if (cal_busy && busy_before)
                check(pattern_holds(stage_before, force_en, force_dh, force_dl, cal_en),
                      $sformatf("stage settings %b %b %b %b while stage %0d calibrates",
                                force_en, force_dh, force_dl, cal_en, stage_before));
            else
                check({force_en, force_dh, force_dl, cal_en, cal_sign} == '0, "stage settings held outside calibration");
            if (cal_busy) begin
                check(!cal_done, "cal_done high while busy");
                check(cal_stage >= 3'd1 && cal_stage <= 3'd6, "cal_stage out of range while busy");
                if (stage_order.size() == 0 || stage_order[$] != cal_stage)
                    stage_order.push_back(cal_stage);
            end else begin
                check(cal_stage == 3'd0, "cal_stage not 0 while idle");
            end
        end
    end

    // valid low from the edge that accepts cal_start until the pipeline has refilled after cal_done
    int edges_after_busy = MaxConversions;

    always @(negedge clk) begin
        if (monitoring) begin
            if (cal_busy)
                edges_after_busy = 0;
            else if (edges_after_busy < MaxConversions)
                edges_after_busy++;
            if (cal_busy || edges_after_busy <= Latency)
                check(valid === 1'b0, $sformatf("valid %b with code %0d, %0d edges after cal_busy",
                                                 valid, code, edges_after_busy));
        end
    end

    task automatic expect_status(input logic busy, input logic done, input string moment);
        check(cal_busy === busy && cal_done === done,
              $sformatf("cal_busy %b, cal_done %b %s (expected %b, %b)", cal_busy, cal_done, moment, busy, done));
    endtask

    task automatic wait_done(input string moment);
        int start;
        start = conversion_at($realtime * 1e-12);
        while (cal_done !== 1'b1) begin
            @(negedge clk);
            if (conversion_at($realtime * 1e-12) - start > CalibrationLimit)
                $fatal(1, "logic_tb: no cal_done within %0d conversions %s", CalibrationLimit, moment);
        end
    endtask

    // coefficient load, one bit a clk edge while coef_load is high
    // with start_on_last, cal_start rises with the last bit and stays high one edge after the load
    task automatic load_coefficients(input string path, input logic start_on_last, output logic [371:0] loaded);
        logic [23:0] words [0:Words-1];
        int width;
        for (int index = 0; index < Words; index++)
            words[index] = 24'bx;
        $readmemh(path, words);
        for (int index = 0; index < Words; index++)
            if ($isunknown(words[index]))
                $fatal(1, "logic_tb: %s has fewer than %0d words", path, Words);
        loaded = '0;
        @(negedge clk);
        coef_load = 1'b1;
        for (int index = 0; index < Words; index++) begin
            width = index < 12 ? 20 : (index < 18 ? 18 : 24);
            for (int bit_index = width - 1; bit_index >= 0; bit_index--) begin
                coef_data = words[index][bit_index];
                loaded = {loaded[370:0], coef_data};
                if (start_on_last && index == Words - 1 && bit_index == 0)
                    cal_start = 1'b1;
                @(negedge clk);
                check(!cal_done, "cal_done high during a coefficient load");
            end
        end
        coef_load = 1'b0;
        coef_data = 1'b0;
        if (start_on_last) begin
            @(negedge clk);
            cal_start = 1'b0;
        end
    endtask

    // conversions with known codes: one "input code" pair a line
    // the queues sit outside the task because vvp crashes on automatic queues
    real case_inputs [$];
    int  case_codes [$];

    task automatic convert_cases(input string path);
        real    level;
        int     expected, handle, status, first;
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "logic_tb: cannot open %s", path);
        while (!$feof(handle)) begin
            status = $fscanf(handle, "%f %d\n", level, expected);
            if (status != 2)
                $fatal(1, "logic_tb: garbled line in %s", path);
            case_inputs.push_back(level);
            case_codes.push_back(expected);
        end
        $fclose(handle);
        if (case_inputs.size() == 0)
            $fatal(1, "logic_tb: %s holds no cases", path);

        first = conversion_at($realtime * 1e-12) + 2;
        if (first + case_inputs.size() + Latency + 2 >= MaxConversions)
            $fatal(1, "logic_tb: too many cases in %s", path);
        for (int index = 0; index < case_inputs.size(); index++)
            levels[first + index] = case_inputs[index];
        for (int index = 0; index < case_inputs.size(); index++) begin
            wait_until((first + index + Latency) * Period + Period / 4 + Half);
            check(valid === 1'b1 && code === 8'(case_codes[index]),
                  $sformatf("input %.6f V gave code %0d (valid %b), expected %0d",
                            case_inputs[index], code, valid, case_codes[index]));
        end
    endtask

    // calibration: status, pattern and booking are watched above; the registers are checked here
    // $fscanf cannot write an array element, so it fills static scalars first
    int exact [1:6][0:2];
    int exact_dp, exact_dm, exact_gain;

    task automatic calibrate(input string path, input real tolerance, input real spread);
        int   start, handle, status;
        real  ratio, lowest, highest;
        logic [19:0] found [0:2];

        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "logic_tb: cannot open %s", path);
        for (int k = 1; k <= 6; k++) begin
            status = $fscanf(handle, "%d %d %d\n", exact_dp, exact_dm, exact_gain);
            if (status != 3)
                $fatal(1, "logic_tb: %s needs Dp, Dm and G for 6 stages", path);
            exact[k][0] = exact_dp;
            exact[k][1] = exact_dm;
            exact[k][2] = exact_gain;
        end
        $fclose(handle);

        @(negedge clk);
        check(!cal_busy && !cal_done && cal_stage == 3'd0, "status before cal_start");
        triangle_on = 1'b1;
        monitoring = 1'b1;
        cal_start = 1'b1;
        @(negedge clk);
        cal_start = 1'b0;
        check(cal_busy && !cal_done && cal_stage == 3'd6, "cal_start did not start stage 6");
        start = conversion_at($realtime * 1e-12);
        wait_done("");
        $display("logic_tb: calibration took %0d conversions", conversion_at($realtime * 1e-12) - start);
        triangle_on = 1'b0;

        // cal_done holds, the lines stay released, and valid returns once the pipeline has refilled
        for (int edge_index = 1; edge_index <= 20; edge_index++) begin
            @(negedge clk);
            check(cal_done && !cal_busy, "cal_done did not hold after calibration");
            if (edge_index == Latency) begin
                check(valid === 1'b1, "no valid code once the pipeline had refilled after calibration");
                $display("logic_tb: first valid code %0d for input %.12f", code,
                         applied[conversion_at($realtime * 1e-12) - Latency]);
            end
        end
        monitoring = 1'b0;

        check(stage_order.size() == 6, $sformatf("%0d stages calibrated", stage_order.size()));
        for (int index = 0; index < stage_order.size(); index++)
            check(stage_order[index] == 6 - index, "stages out of order");
        for (int k = 1; k <= 6; k++)
            for (int index = 0; index < 4; index++)
                check(booked[k][index] == 64,
                      $sformatf("stage %0d sum %0d took %0d readings", k, index, booked[k][index]));

        // every register within tolerance of the exact value, and Dp, Dm in a common scale within spread
        lowest = 1e9;
        highest = -1e9;
        for (int k = 1; k <= 6; k++) begin
            found[0] = engine.dp[k];
            found[1] = engine.dm[k];
            found[2] = 20'(engine.gain[k]);
            for (int item = 0; item < 3; item++) begin
                ratio = real'(found[item]) / real'(exact[k][item]);
                $display("logic_tb: stage %0d %s %0d exact %0d ratio %.5f", k,
                         item == 0 ? "dp" : (item == 1 ? "dm" : "g"), found[item], exact[k][item], ratio);
                check(ratio > 1.0 - tolerance && ratio < 1.0 + tolerance,
                      $sformatf("stage %0d register %0d is %.4f of its exact value", k, item, ratio));
                if (item < 2) begin
                    lowest = ratio < lowest ? ratio : lowest;
                    highest = ratio > highest ? ratio : highest;
                end
            end
        end
        $display("logic_tb: scale %0d", engine.scale);
        $display("logic_tb: step ratios %.5f to %.5f", lowest, highest);
        check(highest - lowest < spread, $sformatf("step ratios spread %.4f", highest - lowest));
    endtask

    // cal_start and coef_load at awkward moments
    task automatic handshakes(input string path);
        logic [371:0] held, loaded;

        triangle_on = 1'b1;
        monitoring = 1'b1;

        // cal_start held high runs one calibration, and cal_done holds
        @(negedge clk);
        expect_status(1'b0, 1'b0, "before cal_start");
        cal_start = 1'b1;
        @(negedge clk);
        expect_status(1'b1, 1'b0, "after cal_start rose and stayed high");
        wait_done("with cal_start held");
        repeat (50) begin
            @(negedge clk);
            expect_status(1'b0, 1'b1, "with cal_start held after calibration");
        end
        cal_start = 1'b0;

        // coef_load raised while calibrating and held past the end shifts nothing
        @(negedge clk);
        cal_start = 1'b1;
        @(negedge clk);
        cal_start = 1'b0;
        expect_status(1'b1, 1'b0, "after the second cal_start");
        repeat (100)
            @(negedge clk);
        coef_load = 1'b1;
        wait_done("with coef_load raised");
        held = engine.coefficients.chain;
        for (int edge_index = 1; edge_index <= 100; edge_index++) begin
            coef_data = edge_index % 3 == 0;
            @(negedge clk);
            expect_status(1'b0, 1'b1, "with coef_load held after calibration");
            if (edge_index >= Latency)
                check(valid === 1'b1, "valid low with a refused coef_load held after calibration");
        end
        check(engine.coefficients.chain === held, "a coef_load held over the end of calibration shifted the registers");
        coef_load = 1'b0;
        coef_data = 1'b0;
        repeat (2) begin
            @(negedge clk);
            expect_status(1'b0, 1'b1, "after coef_load fell");
        end
        check(engine.coefficients.chain === held, "registers changed after coef_load fell");
        triangle_on = 1'b0;

        // a full load with cal_start on its last edge loads, refuses the start and clears cal_done
        load_coefficients(path, 1'b1, loaded);
        check(engine.coefficients.chain === loaded, "registers differ from the load that met cal_start");
        expect_status(1'b0, 1'b0, "after a load that met cal_start");
        repeat (50) begin
            @(negedge clk);
            expect_status(1'b0, 1'b0, "after a load that met cal_start");
        end
        check(engine.coefficients.chain === loaded, "registers changed after the load that met cal_start");
        check(valid === 1'b1, "no valid code after the load that met cal_start");
        monitoring = 1'b0;
    endtask

    initial begin
        string params, coefficients, cases, expected, handshake;
        logic [371:0] loaded;
        real   tolerance, spread;

        if (!$value$plusargs("params:%s", params))
            $fatal(1, "logic_tb: no +params:PATH argument");
        if (!$value$plusargs("tolerance:%f", tolerance))
            tolerance = 0.10;
        if (!$value$plusargs("spread:%f", spread))
            spread = 0.03;

        rst_n = 1'b0;
        wait_until(ResetTime);
        rst_n = 1'b1;

        if ($value$plusargs("coefficients:%s", coefficients))
            load_coefficients(coefficients, 1'b0, loaded);
        if ($value$plusargs("cases:%s", cases))
            convert_cases(cases);
        if ($value$plusargs("calibrate:%s", expected))
            calibrate(expected, tolerance, spread);
        if ($value$plusargs("handshakes:%s", handshake))
            handshakes(handshake);

        $display("logic_tb: checks = %0d", checks);
        $display("logic_tb: failures = %0d", failures);
        $finish;
    end

endmodule

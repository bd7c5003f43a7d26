`timescale 1ps / 1ps

module model_tb;

    // converter timing, as in the transistor bench
    localparam real Period = 142.857e-9;
    localparam real Half = Period / 2;
    localparam real Gap = 2e-9;
    localparam real Early = 1e-9;
    localparam real ResetTime = 20e-9;
    localparam real SampleDelay = Half - Gap - Early;
    localparam int  Latency = 5;

    // calibration triangle
    localparam int  TrianglePeriod = 64;
    localparam real TriangleSteps = 1.0;
    localparam real StageGain = 2.4;
    localparam int  CalibrationLimit = 4000;

    // ramp overdrive: converter offsets of several LSB must still leave both end codes in the record
    localparam real RampEnd = 1.10;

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

    task automatic wait_until(input real moment);
        longint target;
        target = longint'(moment * 1e12);
        if (target > $time)
            #(target - $time);
    endtask

    function automatic int conversion_now();
        return int'($floor($realtime * 1e-12 / Period));
    endfunction

    phase_source phases (.ph1, .ph1e, .ph2, .ph2e, .clk);

    // input source
    // every value is taken at stage 1's sampling instant of its conversion in
    // absolute time, so the ps rounding of the phases never reaches the input
    localparam int Idle = 0, Sine = 1, Ramp = 2, Triangle = 3;

    int  source = Idle;
    int  ramp_first = 0;
    int  ramp_count = 16384;
    int  sine_count = 4096;
    int  sine_skip = 0;
    real sine_hz = 0.0;
    real sine_dbfs = -1.0;

    function automatic real triangle(input int n, input real peak_to_peak);
        real phase;
        phase = (n + 0.5) / TrianglePeriod;
        phase = phase - $floor(phase);
        return peak_to_peak / 2 * (4 * (phase > 0.5 ? phase - 0.5 : 0.5 - phase) - 1);
    endfunction

    function automatic real source_value(input int n);
        real vref;
        vref = adc.vref;
        case (source)
            Sine:
                return vref * 10 ** (sine_dbfs / 20) * $sin(2 * 3.141592653589793 * sine_hz * (n * Period + SampleDelay));
            Ramp:
                return vref * (-RampEnd + 2 * RampEnd * (n - ramp_first) / (ramp_count - 1));
            Triangle:
                if (cal_stage >= 1 && cal_stage <= 6)
                    return triangle(n, TriangleSteps * vref / 2 / StageGain ** (6 - cal_stage));
                else
                    return 0.0;
            default:
                return 0.0;
        endcase
    endfunction

    initial
        for (int n = 0; ; n++) begin
            wait_until(n * Period + Period / 8);
            vin = source_value(n);
        end

    // coefficient load
    task automatic load_coefficients(input string path);
        logic [23:0] words [0:Words-1];
        string  line, rest;
        integer handle, count, width;
        logic [31:0] word;

        // one hex word a line in load order, as gaincal/pipeline.py writes them
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "model_tb: cannot open %s", path);
        count = 0;
        while ($fgets(line, handle) > 0) begin
            for (int index = 0; index + 1 < line.len(); index++)
                if (line[index] == "/" && line[index + 1] == "/") begin
                    line = line.substr(0, index - 1);
                    break;
                end
            rest = "";
            case ($sscanf(line, "%h %s", word, rest))
                -1, 0: ;
                1: begin
                    if (count == Words)
                        $fatal(1, "model_tb: %s has more than %0d words", path, Words);
                    width = count < 12 ? 20 : (count < 18 ? 18 : 24);
                    if ($isunknown(word) || word >> width != 0)
                        $fatal(1, "model_tb: %s word %0d does not fit %0d bits", path, count, width);
                    words[count] = word[23:0];
                    count++;
                end
                default:
                    $fatal(1, "model_tb: %s holds a line that is not one hex word", path);
            endcase
        end
        $fclose(handle);
        if (count != Words)
            $fatal(1, "model_tb: %s has %0d words, not %0d", path, count, Words);

        // coef_load is a shift enable, sampled with coef_data on every rising clk edge
        @(negedge clk);
        coef_load = 1'b1;
        for (int index = 0; index < Words; index++)
            for (int bit_index = (index < 12 ? 20 : (index < 18 ? 18 : 24)) - 1; bit_index >= 0; bit_index--) begin
                coef_data = words[index][bit_index];
                @(negedge clk);
            end
        coef_load = 1'b0;
        coef_data = 1'b0;
    endtask

    // records
    // conversion n's code is read in the clk low phase after edge n + Latency
    task automatic record(input string path, input int kind, input int count, input int skip);
        int first, handle;
        first = conversion_now() + 1;
        if (first < skip)
            first = skip;
        handle = $fopen(path, "w");
        if (handle == 0)
            $fatal(1, "model_tb: cannot write %s", path);

        wait_until(first * Period);
        ramp_first = first;
        source = kind;
        for (int n = first; n < first + count; n++) begin
            wait_until((n + Latency) * Period + Period / 4 + Half);
            if (valid !== 1'b1 || $isunknown(code))
                $fatal(1, "model_tb: no valid code for conversion %0d", n);
            $fdisplay(handle, "%0d", code);
        end
        $fclose(handle);
        source = Idle;
    endtask

    task automatic calibrate();
        int start;
        wait_until((conversion_now() + 1) * Period);
        source = Triangle;
        @(negedge clk);
        cal_start = 1'b1;
        @(negedge clk);
        cal_start = 1'b0;
        start = conversion_now();
        while (cal_done !== 1'b1) begin
            @(negedge clk);
            if (conversion_now() - start > CalibrationLimit)
                $fatal(1, "model_tb: no cal_done within %0d conversions", CalibrationLimit);
        end
        $display("model_tb: calibration took %0d conversions", conversion_now() - start);
        source = Idle;
    endtask

    initial begin
        string params, coefficients, uncal_out, sine_out, ramp_out;
        logic  sine_needed;

        if (!$value$plusargs("params:%s", params))
            $fatal(1, "model_tb: no +params:PATH argument");
        void'($value$plusargs("sine_count:%d", sine_count));
        void'($value$plusargs("sine_skip:%d", sine_skip));
        void'($value$plusargs("sine_dbfs:%f", sine_dbfs));
        void'($value$plusargs("ramp_count:%d", ramp_count));
        sine_needed = $test$plusargs("uncal_out:") || $test$plusargs("sine_out:");
        if (sine_needed && !$value$plusargs("sine_hz:%f", sine_hz))
            $fatal(1, "model_tb: a sine record needs +sine_hz:F");
        if (sine_count < 1 || ramp_count < 2 || sine_skip < 0)
            $fatal(1, "model_tb: record lengths must be positive");

        // from x to 0, so the engine sees a falling edge
        rst_n = 1'b0;
        wait_until(ResetTime);
        rst_n = 1'b1;

        if ($value$plusargs("coefficients:%s", coefficients))
            load_coefficients(coefficients);

        if ($value$plusargs("uncal_out:%s", uncal_out))
            record(uncal_out, Sine, sine_count, sine_skip);

        if ($test$plusargs("calibrate"))
            calibrate();

        if ($value$plusargs("sine_out:%s", sine_out))
            record(sine_out, Sine, sine_count, sine_skip);

        if ($value$plusargs("ramp_out:%s", ramp_out))
            record(ramp_out, Ramp, ramp_count, 0);

        $finish;
    end

endmodule

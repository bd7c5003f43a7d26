`timescale 1ps / 1ps

module model_adc #(
    parameter real AmplifyTime = 68.4285e-9
) (
    input  real        vin,
    input  logic       ph1,
    input  logic       ph1e,
    input  logic       ph2,
    input  logic       ph2e,
    input  logic [6:1] force_en,
    input  logic [6:1] force_dh,
    input  logic [6:1] force_dl,
    input  logic [6:1] cal_en,
    input  logic [6:1] cal_sign,
    output logic [6:1] hi,
    output logic [6:1] lo,
    output logic [2:0] flash
);

    // parameter file
    localparam int StageKeys = 12;
    localparam int Keys = 5 + 6 * StageKeys;

    string  names [0:Keys-1];
    real    values [0:Keys-1];
    logic   seen [0:Keys-1];
    logic   loaded = 1'b0;
    real    vref;
    integer seed;

    function automatic int find(input string key);
        for (int index = 0; index < Keys; index++)
            if (names[index] == key)
                return index;
        return -1;
    endfunction

    function automatic real value(input string key);
        int index;
        index = find(key);
        if (index < 0)
            $fatal(1, "model_adc: no key %s", key);
        return values[index];
    endfunction

    function automatic string strip_comment(input string line);
        for (int index = 0; index < line.len(); index++)
            if (line[index] == "#")
                return line.substr(0, index - 1);
        return line;
    endfunction

    task automatic require(input string key, input logic condition);
        if (!condition)
            $fatal(1, "model_adc: %s = %g is out of range", key, value(key));
    endtask

    initial begin
        string stage_keys [0:StageKeys-1];
        string path, line, key, text, rest;
        integer handle, count, number, index;
        real    number_value;

        stage_keys = '{"cs", "cf", "cp", "ota_gain", "vrefp", "vrefn", "caltap", "offset",
                       "hi", "lo", "tau", "noise"};
        names[0] = "vref";
        names[1] = "flash_hi";
        names[2] = "flash_mid";
        names[3] = "flash_lo";
        names[4] = "seed";
        for (int k = 1; k <= 6; k++)
            for (int item = 0; item < StageKeys; item++)
                names[5 + (k - 1) * StageKeys + item] = $sformatf("stage%0d_%s", k, stage_keys[item]);
        for (int item = 0; item < Keys; item++)
            seen[item] = 1'b0;

        if (!$value$plusargs("params:%s", path))
            $fatal(1, "model_adc: no +params:PATH argument");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "model_adc: cannot open %s", path);

        // one key and one number a line
        number = 0;
        while ($fgets(line, handle) > 0) begin
            number++;
            key = "";
            text = "";
            rest = "";
            count = $sscanf(strip_comment(line), "%s %s %s", key, text, rest);
            if (count <= 0)
                continue;
            if (count != 2)
                $fatal(1, "model_adc: %s line %0d is not a key and one value", path, number);
            index = find(key);
            if (index < 0)
                $fatal(1, "model_adc: %s line %0d has an unknown key %s", path, number, key);
            if (seen[index])
                $fatal(1, "model_adc: %s line %0d repeats %s", path, number, key);
            if ($sscanf(text, "%f%s", number_value, rest) != 1)
                $fatal(1, "model_adc: %s line %0d: %s is not a number", path, number, text);
            values[index] = number_value;
            seen[index] = 1'b1;
        end
        $fclose(handle);
        for (int item = 0; item < Keys; item++)
            if (!seen[item])
                $fatal(1, "model_adc: %s has no %s", path, names[item]);

        vref = value("vref");
        seed = $rtoi(value("seed"));
        require("vref", vref > 0.0);
        require("seed", seed == value("seed"));
        for (int k = 1; k <= 6; k++) begin
            require($sformatf("stage%0d_cs", k), value($sformatf("stage%0d_cs", k)) > 0.0);
            require($sformatf("stage%0d_cf", k), value($sformatf("stage%0d_cf", k)) > 0.0);
            require($sformatf("stage%0d_cp", k), value($sformatf("stage%0d_cp", k)) >= 0.0);
            require($sformatf("stage%0d_ota_gain", k), value($sformatf("stage%0d_ota_gain", k)) > 0.0);
            require($sformatf("stage%0d_tau", k), value($sformatf("stage%0d_tau", k)) >= 0.0);
            require($sformatf("stage%0d_noise", k), value($sformatf("stage%0d_noise", k)) >= 0.0);
        end
        loaded = 1'b1;
    end

    // stages
    // odd stages sample on ph1 and amplify on ph2, even stages the opposite
    genvar k;
    for (k = 1; k <= 6; k++) begin : stages
        real input_voltage, residue;

        if (k == 1)
            always @* input_voltage = vin;
        else
            always @* input_voltage = stages[k - 1].residue;

        model_stage #(.AmplifyTime(AmplifyTime)) stage (
            .vin(input_voltage), .vout(residue),
            .smp(k % 2 ? ph1 : ph2), .smpe(k % 2 ? ph1e : ph2e), .amp(k % 2 ? ph2 : ph1),
            .force_en(force_en[k]), .force_dh(force_dh[k]), .force_dl(force_dl[k]),
            .cal_en(cal_en[k]), .cal_sign(cal_sign[k]), .hi(hi[k]), .lo(lo[k])
        );

        initial begin
            wait (loaded);
            stage.cs = value($sformatf("stage%0d_cs", k));
            stage.cf = value($sformatf("stage%0d_cf", k));
            stage.cp = value($sformatf("stage%0d_cp", k));
            stage.ota_gain = value($sformatf("stage%0d_ota_gain", k));
            stage.vrefp = value($sformatf("stage%0d_vrefp", k));
            stage.vrefn = value($sformatf("stage%0d_vrefn", k));
            stage.caltap = value($sformatf("stage%0d_caltap", k));
            stage.offset = value($sformatf("stage%0d_offset", k));
            stage.threshold_hi = value($sformatf("stage%0d_hi", k));
            stage.threshold_lo = value($sformatf("stage%0d_lo", k));
            stage.tau = value($sformatf("stage%0d_tau", k));
            stage.noise = value($sformatf("stage%0d_noise", k));
            stage.seed = seed + k;
        end
    end

    // the flash latches where a seventh stage would sample
    model_flash back_end (.vin(stages[6].residue), .ph1e, .flash);

    initial begin
        wait (loaded);
        back_end.flash_hi = value("flash_hi");
        back_end.flash_mid = value("flash_mid");
        back_end.flash_lo = value("flash_lo");
    end

endmodule

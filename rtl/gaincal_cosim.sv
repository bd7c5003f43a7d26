`timescale 1ps / 1ps

// co-simulation wrapper for ngspice d_cosim, not part of the product
// d_cosim maps a port MSB first and carries at most 32 bits a port, so the
// outputs take two vectors

module gaincal_cosim (
    input  wire  [19:0] din,
    output wire  [13:0] status,
    output wire  [29:0] control
);

    wire       clk = din[19];
    wire       rst_n = din[18];
    wire       cal_start = din[17];
    wire       coef_load_pin = din[16];
    wire       coef_data_pin = din[15];
    wire [6:1] hi = din[14:9];
    wire [6:1] lo = din[8:3];
    wire [2:0] flash = din[2:0];

    wire [7:0] code;
    wire       valid, cal_busy, cal_done;
    wire [2:0] cal_stage;
    wire [6:1] force_en, force_dh, force_dl, cal_en, cal_sign;

    reg        load_clock = 1'b0;
    reg        load_bit = 1'b0;
    reg        loading = 1'b0;

    // the wrapper clocks the engine itself while it loads, because the
    // transistor bench cannot afford 372 clk periods
    gaincal_engine engine (
        .clk(loading ? load_clock : clk), .rst_n, .cal_start,
        .coef_load(loading | coef_load_pin),
        .coef_data(loading ? load_bit : coef_data_pin),
        .hi, .lo, .flash,
        .code, .valid, .cal_busy, .cal_done, .cal_stage,
        .force_en, .force_dh, .force_dl, .cal_en, .cal_sign
    );

    assign status = {code, valid, cal_busy, cal_done, cal_stage};
    assign control = {force_en, force_dh, force_dl, cal_en, cal_sign};

    // coefficient file, one hex word a line in load order
    localparam int Words = 19;

    string      path;
    reg  [23:0] words [0:Words-1];

    function automatic int word_width(input int index);
        if (index < 12)
            return 20;
        else if (index < 18)
            return 18;
        else
            return 24;
    endfunction

    initial begin
        integer handle;
        if (!$value$plusargs("coefficients:%s", path))
            $fatal(1, "gaincal_cosim: no +coefficients:PATH argument");
        handle = $fopen(path, "r");
        if (handle == 0)
            $fatal(1, "gaincal_cosim: cannot open %s", path);
        $fclose(handle);
        for (int index = 0; index < Words; index++)
            words[index] = 24'bx;
        $readmemh(path, words);
        for (int index = 0; index < Words; index++)
            if ($isunknown(words[index]))
                $fatal(1, "gaincal_cosim: %s has fewer than %0d words", path, Words);
    end

    // reset sets the design values, so the file is loaded again after every
    // rising rst_n; 2 ps a bit keeps the whole load inside the first nanosecond,
    // and the bench holds clk low until then
    always @(posedge rst_n) begin
        load_clock = 1'b0;
        loading = 1'b1;
        for (int index = 0; index < Words; index++)
            for (int bit_index = word_width(index) - 1; bit_index >= 0; bit_index--) begin
                load_bit = words[index][bit_index];
                #1 load_clock = 1'b1;
                #1 load_clock = 1'b0;
            end
        loading = 1'b0;
    end

endmodule

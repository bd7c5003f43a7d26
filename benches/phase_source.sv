`timescale 1ps / 1ps

// the transistor bench's phases and engine clock: 142.857 ns, 2 ns gaps, early phases fall
// 1 ns ahead, clk rises a quarter period into ph1
module phase_source (
    output logic ph1 = 1'b0,
    output logic ph1e = 1'b0,
    output logic ph2 = 1'b0,
    output logic ph2e = 1'b0,
    output logic clk = 1'b0
);

    localparam real Period = 142.857e-9;
    localparam real Half = Period / 2;
    localparam real Gap = 2e-9;
    localparam real Early = 1e-9;

    // each edge is placed from absolute time, so the ps rounding never accumulates
    task automatic wait_until(input real moment);
        longint target;
        target = longint'(moment * 1e12);
        if (target > $time)
            #(target - $time);
    endtask

    initial
        for (int n = 0; ; n++) begin
            wait_until(n * Period);
            ph1 = 1'b1;
            ph1e = 1'b1;
            wait_until(n * Period + Half - Gap - Early);
            ph1e = 1'b0;
            wait_until(n * Period + Half - Gap);
            ph1 = 1'b0;
            wait_until(n * Period + Half);
            ph2 = 1'b1;
            ph2e = 1'b1;
            wait_until(n * Period + Period - Gap - Early);
            ph2e = 1'b0;
            wait_until(n * Period + Period - Gap);
            ph2 = 1'b0;
        end

    initial
        for (int n = 0; ; n++) begin
            wait_until(n * Period + Period / 4);
            clk = 1'b1;
            wait_until(n * Period + Period / 4 + Half);
            clk = 1'b0;
        end

endmodule

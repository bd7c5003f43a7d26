`timescale 1ps / 1ps

module model_comparator (
    input  real  v,
    input  real  threshold,
    input  real  offset,
    input  logic strobe,
    output logic q
);

    initial q = 1'b0;

    always @(negedge strobe)
        q <= v > threshold + offset;

endmodule

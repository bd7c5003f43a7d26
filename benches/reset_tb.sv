`timescale 1ns / 1ps

module reset_tb;

    logic       clk;
    logic       rst_n;
    logic       cal_start, coef_load, coef_data;
    logic [6:1] hi, lo;
    logic [2:0] flash;

    logic [7:0] code;
    logic       valid, cal_busy, cal_done;
    logic [2:0] cal_stage;
    logic [6:1] force_en, force_dh, force_dl, cal_en, cal_sign;

    gaincal_engine engine (
        .clk, .rst_n, .cal_start, .coef_load, .coef_data, .hi, .lo, .flash,
        .code, .valid, .cal_busy, .cal_done, .cal_stage,
        .force_en, .force_dh, .force_dl, .cal_en, .cal_sign
    );

    wire [43:0] outputs = {code, valid, cal_busy, cal_done, cal_stage,
                           force_en, force_dh, force_dl, cal_en, cal_sign};

    int unknown = 0;
    int samples = 0;

    task automatic count(input string moment);
        int bits;
        bits = $countbits(outputs, 1'bx, 1'bz);
        samples++;
        unknown += bits;
        if (bits != 0)
            $display("reset_tb: %0d unknown output bits %s", bits, moment);
    endtask

    task automatic edge_with(input logic level);
        #20 clk = level;
    endtask

    initial begin
        // reset asserted while every other input, clk included, is unknown
        {clk, cal_start, coef_load, coef_data, hi, lo, flash} = 'x;
        rst_n = 1'b1;
        #10 rst_n = 1'b0;
        #10 count("in reset, clk unknown");

        // clk runs under reset, the other inputs still unknown
        clk = 1'b0;
        repeat (3) begin
            edge_with(1'b1);
            #1 count("in reset, clk running");
            edge_with(1'b0);
        end

        // known inputs, then release between edges
        {cal_start, coef_load, coef_data, hi, lo, flash} = '0;
        #5 rst_n = 1'b1;
        #1 count("at release");
        repeat (8) begin
            edge_with(1'b1);
            #1 count("after release");
            edge_with(1'b0);
        end

        $display("reset_tb: samples = %0d", samples);
        $display("reset_tb: unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule

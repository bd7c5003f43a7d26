`timescale 1ps / 1ps

module model_stage #(
    // amplify phase up to the next stage's sampling edge, in seconds
    parameter real AmplifyTime = 68.4285e-9
) (
    input  real  vin,
    output real  vout,
    input  logic smp,
    input  logic smpe,
    input  logic amp,
    input  logic force_en,
    input  logic force_dh,
    input  logic force_dl,
    input  logic cal_en,
    input  logic cal_sign,
    output logic hi,
    output logic lo
);

    // set by model_adc from the parameter file
    real    cs, cf, cp, ota_gain;
    real    vrefp, vrefn, caltap, offset;
    real    threshold_hi, threshold_lo;
    real    tau, noise;
    integer seed;

    // force and calibration latches, transparent while the stage samples
    logic force_en_q = 1'b0;
    logic force_dh_q = 1'b0;
    logic force_dl_q = 1'b0;
    logic cal_en_q = 1'b0;
    logic cal_sign_q = 1'b0;

    always_latch
        if (smp) begin
            force_en_q = force_en;
            force_dh_q = force_dh;
            force_dl_q = force_dl;
            cal_en_q = cal_en;
            cal_sign_q = cal_sign;
        end

    wire pass = force_en_q && force_dh_q && !force_dl_q;
    wire calibrate = cal_en_q && !pass;

    model_comparator comparator_hi (.v(vin), .threshold(threshold_hi), .offset(0.0), .strobe(smpe), .q(hi));
    model_comparator comparator_lo (.v(vin), .threshold(threshold_lo), .offset(0.0), .strobe(smpe), .q(lo));

    // sampling: Cf takes the input, Cs the input, a ladder tap or VCM
    real vf = 0.0;
    real vs = 0.0;

    always @(negedge smpe) begin
        vf = vin;
        if (noise > 0.0)
            vf = vf + noise * $dist_normal(seed, 0, 1000000) * 1.0e-6;
        if (pass)
            vs = 0.0;
        else if (calibrate)
            vs = cal_sign_q ? -caltap : caltap;
        else
            vs = vf;
    end

    // amplification: charge conservation at the summing node
    integer d = 0;
    real    vdac;
    real    ctotal;

    always @(posedge amp) begin
        if (!force_en_q)
            d = int'(hi) + int'(lo) - 1;
        else if (pass)
            d = 0;
        else
            d = int'(force_dh_q) + int'(force_dl_q) - 1;

        vdac = d > 0 ? vrefp : (d < 0 ? -vrefn : 0.0);
        ctotal = cs + cf + cp;
        vout = (cf * vf + cs * vs - cs * vdac + ctotal * offset) / (cf + ctotal / ota_gain);
        if (tau > 0.0)
            vout = vout * (1.0 - $exp(-AmplifyTime / tau));
    end

    // outputs shorted outside the amplify phase
    initial vout = 0.0;

    always @(negedge amp)
        vout = 0.0;

endmodule

`timescale 1ps / 1ps

module model_flash (
    input  real        vin,
    input  logic       ph1e,
    output logic [2:0] flash
);

    // set by model_adc from the parameter file
    real flash_hi, flash_mid, flash_lo;

    model_comparator top (.v(vin), .threshold(flash_hi), .offset(0.0), .strobe(ph1e), .q(flash[2]));
    model_comparator middle (.v(vin), .threshold(flash_mid), .offset(0.0), .strobe(ph1e), .q(flash[1]));
    model_comparator bottom (.v(vin), .threshold(flash_lo), .offset(0.0), .strobe(ph1e), .q(flash[0]));

endmodule

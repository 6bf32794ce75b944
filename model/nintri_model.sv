`timescale 1ns/1ps
// the controller on the real-number core
module nintri_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  real        vin,
    output logic [7:0] code,
    output logic       done,
    output logic       pass,
    output logic       f_sv,
    output logic       f_osc,
    output logic       f_bit,
    output logic       bist_done
);
    logic       smp, smpt, cmpclk, tsel, gen_en, irst, p1, p2, dir, cmp;
    logic [7:0] b;

    nintri_ctrl ctrl (
        .clk(clk), .rst_n(rst_n), .test(test), .cmp(cmp),
        .smp(smp), .smpt(smpt), .b(b), .cmpclk(cmpclk), .tsel(tsel), .gen_en(gen_en),
        .irst(irst), .p1(p1), .p2(p2), .dir(dir),
        .code(code), .done(done), .pass(pass), .f_sv(f_sv), .f_osc(f_osc), .f_bit(f_bit),
        .bist_done(bist_done)
    );

    nintri_core core (
        .vin(vin), .smp(smp), .smpt(smpt), .b(b), .cmpclk(cmpclk), .tsel(tsel),
        .gen_en(gen_en), .irst(irst), .p1(p1), .p2(p2), .dir(dir), .cmp(cmp)
    );
endmodule

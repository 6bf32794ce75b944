`timescale 1ns/1ps
module nintri_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       cmp,
    output logic       smp,
    output logic       smpt,
    output logic [7:0] b,
    output logic       cmpclk,
    output logic       tsel,
    output logic       gen_en,
    output logic       irst,
    output logic       p1,
    output logic       p2,
    output logic       dir,
    output logic [7:0] code,
    output logic       done,
    output logic       pass,
    output logic       f_sv,
    output logic       f_osc,
    output logic       f_bit,
    output logic       bist_done
);
    logic [1:0] rst_sync;
    logic [2:0] test_sync;
    logic       rst_core_n;
    logic [3:0] phase;
    logic       preamble;

    // reset: asynchronous assert, synchronised release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) rst_sync <= 2'b00;
        else        rst_sync <= {rst_sync[0], 1'b1};

    assign rst_core_n = rst_sync[1];

    // test pin synchroniser; no reset, so the pin's level is known at release
    always_ff @(posedge clk)
        test_sync <= {test_sync[1:0], test};

    nintri_gen gen (
        .clk(clk), .rst_n(rst_core_n), .test_s(test_sync[2]), .phase(phase),
        .preamble(preamble), .tsel(tsel), .gen_en(gen_en), .irst(irst),
        .p1(p1), .p2(p2), .dir(dir)
    );

    nintri_sar sar (
        .clk(clk), .rst_n(rst_core_n), .cmp(cmp), .preamble(preamble), .phase(phase),
        .smp(smp), .smpt(smpt), .b(b), .cmpclk(cmpclk), .code(code), .done(done)
    );

    nintri_bist bist (
        .clk(clk), .rst_n(rst_core_n), .test_s(test_sync[2]), .tsel(tsel), .preamble(preamble),
        .code(code), .done(done), .pass(pass), .f_sv(f_sv), .f_osc(f_osc), .f_bit(f_bit),
        .bist_done(bist_done)
    );
endmodule

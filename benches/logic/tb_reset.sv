`timescale 1ns/1ps
module tb_reset;
    localparam int WIDTH = 31;

    logic clk = 1'b0;
    logic rst_n = 1'b1;
    logic [1:0] test = 2'b10;
    logic [1:0] cmp = 2'b00;
    logic [15:0] lfsr = 16'hace1;

    logic [WIDTH-1:0] outputs [2];
    logic [WIDTH-1:0] unknown [2];
    bit   checking = 1'b0;
    bit   gate_open = 1'b0;
    integer checks = 0;

    always #50 clk = ~clk;

    // every register starts at x; test is held at 0 in one controller and 1 in the other
    for (genvar i = 0; i < 2; i++) begin : part
        logic smp, smpt, cmpclk, tsel, gen_en, irst, p1, p2, dir, done;
        logic pass, f_sv, f_osc, f_bit, bist_done;
        logic [7:0] b, code;

        nintri_ctrl ctrl (
            .clk(clk), .rst_n(rst_n), .test(test[i]), .cmp(cmp[i]),
            .smp(smp), .smpt(smpt), .b(b), .cmpclk(cmpclk), .tsel(tsel), .gen_en(gen_en),
            .irst(irst), .p1(p1), .p2(p2), .dir(dir), .code(code), .done(done),
            .pass(pass), .f_sv(f_sv), .f_osc(f_osc), .f_bit(f_bit), .bist_done(bist_done)
        );

        assign outputs[i] = {smp, smpt, b, cmpclk, tsel, gen_en, irst, p1, p2, dir, code, done,
                             pass, f_sv, f_osc, f_bit, bist_done};
    end

    function automatic string bit_name(input integer k);
        string names [WIDTH] = '{"bist_done", "f_bit", "f_osc", "f_sv", "pass", "done",
                                 "code[0]", "code[1]", "code[2]", "code[3]", "code[4]", "code[5]",
                                 "code[6]", "code[7]", "dir", "p2", "p1", "irst", "gen_en", "tsel",
                                 "cmpclk", "b[0]", "b[1]", "b[2]", "b[3]", "b[4]", "b[5]", "b[6]",
                                 "b[7]", "smpt", "smp"};
        return names[k];
    endfunction

    // a known comparator decision each strobe
    always @(posedge part[0].cmpclk) begin
        lfsr = {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        cmp[0] <= lfsr[0];
    end
    always @(posedge part[1].cmpclk) cmp[1] <= lfsr[1];

    // the clock gate's latch is open while clk is high, so cmpclk is known from the first
    // high half-period after reset is asserted
    always @(posedge clk)
        if (rst_n === 1'b0) gate_open = 1'b1;

    task automatic check(input string when);
        for (int i = 0; i < 2; i++)
            for (int k = 0; k < WIDTH; k++) begin
                if (bit_name(k) == "cmpclk" && !gate_open)
                    continue;
                if (outputs[i][k] !== 1'b0 && outputs[i][k] !== 1'b1 && unknown[i][k] !== 1'b1) begin
                    unknown[i][k] = 1'b1;
                    $display("unknown: test %0d, %s is %b %s", i, bit_name(k), outputs[i][k], when);
                end
            end
        checks++;
    endtask

    initial begin
        unknown[0] = '0;
        unknown[1] = '0;

        // the clock runs on the unknown state, then reset falls between edges
        repeat (3) @(posedge clk);
        #60 rst_n = 1'b0;
        #1 check("1 ns after rst_n fell");
        repeat (4) begin
            @(posedge clk) #1 check("during reset, after a rising edge");
            @(negedge clk) #1 check("during reset, after a falling edge");
        end

        // release on the clock, then every half-period through a conversion and a self-test's
        // preamble and first steps
        #10 rst_n = 1'b1;
        #1 check("1 ns after rst_n rose");
        repeat (60) begin
            @(posedge clk) #1 check("after release, after a rising edge");
            @(negedge clk) #1 check("after release, after a falling edge");
        end

        $display("%0d checks of %0d output bits in each of 2 controllers", checks, WIDTH);
        $display("unknown_outputs = %0d", $countones(unknown[0]) + $countones(unknown[1]));
        $finish;
    end
endmodule

`timescale 1ns/1ps
module nintri_bist (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test_s,
    input  logic       tsel,
    input  logic       preamble,
    input  logic [7:0] code,
    input  logic       done,
    output logic       pass,
    output logic       f_sv,
    output logic       f_osc,
    output logic       f_bit,
    output logic       bist_done
);
    localparam logic [7:0] FIRST = 8'd145;
    localparam logic [7:0] LAST  = 8'd216;

    logic              test_d;
    logic [7:0]        n;
    logic [7:0]        previous;
    logic [1:0]        zeros;
    logic signed [7:0] count;
    logic              sv_seen;
    logic              bit_seen;

    // differentiator
    wire signed [8:0] d = $signed({1'b0, code}) - $signed({1'b0, previous});
    wire        [8:0] mag = d[8] ? -d : d;

    // a run counts from c0, the first done after the preamble; the window is the third period
    wire rise    = test_s && !test_d;
    wire running = tsel && !preamble;
    wire take    = done && running && (n <= LAST);
    wire window  = (n >= FIRST) && (n <= LAST);

    // detectors, including the difference being taken
    wire               sv_next    = sv_seen || (d == 9'sd0 && zeros == 2'd2);
    wire               bit_next   = bit_seen || mag < 9'd5 || mag > 9'd7;
    wire signed [7:0]  count_next = count + ((d > 9'sd0) ? 8'sd1 : (d < 9'sd0) ? -8'sd1 : 8'sd0);
    wire               osc_next   = (count_next > 8'sd3) || (count_next < -8'sd3);

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) test_d <= 1'b0;
        else        test_d <= test_s;

    // n is 217 once the verdict is out; zeros counts successive zero differences
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            n        <= 8'd0;
            previous <= 8'd0;
            zeros    <= 2'd0;
            count    <= 8'sd0;
            sv_seen  <= 1'b0;
            bit_seen <= 1'b0;
        end else if (!running) begin
            n        <= 8'd0;
            zeros    <= 2'd0;
            count    <= 8'sd0;
            sv_seen  <= 1'b0;
            bit_seen <= 1'b0;
        end else if (take) begin
            n    <= n + 8'd1;
            previous <= code;
            if (window) begin
                zeros    <= (d != 9'sd0) ? 2'd0 : (zeros == 2'd2) ? 2'd2 : zeros + 2'd1;
                count    <= count_next;
                sv_seen  <= sv_next;
                bit_seen <= bit_next;
            end
        end

    // verdict at c216, held until the next rising test or reset
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            bist_done <= 1'b0;
            pass      <= 1'b0;
            f_sv      <= 1'b0;
            f_osc     <= 1'b0;
            f_bit     <= 1'b0;
        end else if (rise) begin
            bist_done <= 1'b0;
            pass      <= 1'b0;
            f_sv      <= 1'b0;
            f_osc     <= 1'b0;
            f_bit     <= 1'b0;
        end else if (take && n == LAST) begin
            bist_done <= 1'b1;
            pass      <= !(sv_next || osc_next || bit_next);
            f_sv      <= sv_next;
            f_osc     <= osc_next;
            f_bit     <= bit_next;
        end
endmodule

// the strobe gate in kit cells: dlclkp's latch is open while its clock is low,
// so on the inverted clock it opens while clk is high, as the behavioural gate
module nintri_clkgate (
    input  clk,
    input  en,
    output gclk
);
    wire clk_n;

    sky130_fd_sc_hd__clkinv_1 inv (.A(clk), .Y(clk_n));
    sky130_fd_sc_hd__dlclkp_1 icg (.CLK(clk_n), .GATE(en), .GCLK(gclk));
endmodule

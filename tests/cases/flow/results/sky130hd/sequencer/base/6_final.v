module sequencer (clk, en, gclk_probe);
 input clk;
 input en;
 output gclk_probe;

 sky130_fd_sc_hd__dlclkp_1 \gate.gate  (.CLK(clk),
    .GATE(en),
    .GCLK(gclk_probe));
 sky130_fd_sc_hd__dlclkp_2 spare (.CLK(clk),
    .GATE(en),
    .GCLK());
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
endmodule

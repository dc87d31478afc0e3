module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated_clk
);

`ifdef SKY130_HD
  sky130_fd_sc_hd__dlclkp_1 gate (
    .GATE(enable),
    .CLK (clk),
    .GCLK(gated_clk)
  );
`else
  logic enable_latched;

  // latch open while clk is low, so enable can only change gated_clk between
  // pulses. Blocking assignment because Verilator schedules it as combinational.
  always_latch begin
    if (!clk) enable_latched = enable;
  end

  assign gated_clk = clk & enable_latched;
`endif

endmodule

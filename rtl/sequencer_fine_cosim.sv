module sequencer_fine_cosim (
  input  logic [5:0]  in,
  output logic [26:0] out_high,
  output logic [26:0] out_middle,
  output logic [26:0] out_low
);

  logic [80:0] out;

  // the d_cosim shim reads a port 32 bits at most, so the 81 result bits leave
  // as three ports, in this order, which ngspice sees as out[80:0] msb first
  assign {out_high, out_middle, out_low} = out;

  // the trim code and the search verdict stay inside
  /* verilator lint_off PINCONNECTEMPTY */
  sequencer core (
    .clk    (in[0]),
    .en     (in[1]),
    .start  (in[2]),
    .cmp    (in[3]),
    .fine   (in[4]),
    .por_n  (in[5]),
    .tune   (1'b0),
    .test   (out[0]),
    .sel    (out[1]),
    .kick   (out[2]),
    .done   (out[3]),
    .pass1  (out[4]),
    .pass2  (out[5]),
    .count1 (out[13:6]),
    .count2 (out[21:14]),
    .route  (out[22]),
    .pol    (out[23]),
    .code   (out[28:24]),
    .fcount1(out[38:29]),
    .fcount2(out[48:39]),
    .rcount1(out[58:49]),
    .rcount2(out[68:59]),
    .amp1   (out[74:69]),
    .amp2   (out[80:75]),
    .trim   (),
    .tuned  ()
  );
  /* verilator lint_on PINCONNECTEMPTY */

endmodule

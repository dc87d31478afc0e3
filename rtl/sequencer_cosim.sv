module sequencer_cosim (
  input  logic [4:0]  in,
  output logic [27:0] out
);

  // the fine-mode results and the search verdict stay inside
  /* verilator lint_off PINCONNECTEMPTY */
  sequencer core (
    .clk    (in[0]),
    .en     (in[1]),
    .start  (in[2]),
    .cmp    (in[3]),
    .por_n  (in[4]),
    .fine   (1'b0),
    .tune   (1'b0),
    .test   (out[0]),
    .sel    (out[1]),
    .kick   (out[2]),
    .route  (),
    .pol    (),
    .code   (),
    .done   (out[3]),
    .pass1  (out[4]),
    .pass2  (out[5]),
    .fcount1(),
    .fcount2(),
    .rcount1(),
    .rcount2(),
    .amp1   (),
    .amp2   (),
    .count1 (out[13:6]),
    .count2 (out[21:14]),
    .trim   (out[27:22]),
    .tuned  ()
  );
  /* verilator lint_on PINCONNECTEMPTY */

endmodule

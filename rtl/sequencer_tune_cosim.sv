module sequencer_tune_cosim (
  input  logic [5:0]  in,
  output logic [20:0] out
);

  // the self-test results stay inside
  /* verilator lint_off PINCONNECTEMPTY */
  sequencer core (
    .clk    (in[0]),
    .en     (in[1]),
    .start  (in[2]),
    .cmp    (in[3]),
    .por_n  (in[4]),
    .tune   (in[5]),
    .fine   (1'b0),
    .test   (out[0]),
    .sel    (out[1]),
    .kick   (out[2]),
    .done   (out[3]),
    .tuned  (out[4]),
    .trim   (out[10:5]),
    .fcount1(out[20:11]),
    .route  (),
    .pol    (),
    .code   (),
    .pass1  (),
    .pass2  (),
    .fcount2(),
    .rcount1(),
    .rcount2(),
    .amp1   (),
    .amp2   (),
    .count1 (),
    .count2 ()
  );
  /* verilator lint_on PINCONNECTEMPTY */

endmodule

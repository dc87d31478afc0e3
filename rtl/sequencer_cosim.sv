module sequencer_cosim (
  input  logic [3:0]  in,
  output logic [21:0] out
);

  sequencer core (
    .clk   (in[0]),
    .en    (in[1]),
    .start (in[2]),
    .cmp   (in[3]),
    .test  (out[0]),
    .sel   (out[1]),
    .kick  (out[2]),
    .done  (out[3]),
    .pass1 (out[4]),
    .pass2 (out[5]),
    .count1(out[13:6]),
    .count2(out[21:14])
  );

endmodule

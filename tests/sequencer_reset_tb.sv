`timescale 1ns / 1ps

module sequencer_reset_tb;

  logic       clk = 1'b0;
  logic       en = 1'b0;
  logic       start = 1'b0;
  logic       cmp = 1'b0;
  logic       fine = 1'b0;
  logic       tune = 1'b0;
  logic       por_n;
  logic       test, sel, kick, route, pol, done, pass1, pass2, tuned;
  logic [5:0] trim;
  logic [4:0] code;
  logic [7:0] count1, count2;
  logic [9:0] fcount1, fcount2, rcount1, rcount2;
  logic [5:0] amp1, amp2;
  logic [87:0] outputs;
  int unknown = 0;

  sequencer dut (
    .clk(clk), .en(en), .start(start), .cmp(cmp), .fine(fine), .tune(tune), .por_n(por_n),
    .test(test), .sel(sel), .kick(kick), .route(route), .pol(pol), .code(code),
    .done(done), .pass1(pass1), .pass2(pass2),
    .fcount1(fcount1), .fcount2(fcount2), .rcount1(rcount1), .rcount2(rcount2),
    .amp1(amp1), .amp2(amp2), .count1(count1), .count2(count2), .trim(trim), .tuned(tuned)
  );

  assign outputs = {tuned, trim, amp2, amp1, rcount2, rcount1, fcount2, fcount1, code, pol, route,
                    count2, count1, pass2, pass1, done, kick, sel, test};

  always #25 clk = ~clk;

  function automatic int count_unknown(input logic [87:0] value);
    int total = 0;
    for (int bit_index = 0; bit_index < 88; bit_index++)
      if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) total++;
    return total;
  endfunction

  // registers start unknown, so only the reset can clear them
  initial begin
    en    = 1'bx;
    por_n = 1'bx;
    #2 en = 1'b0;
    por_n = 1'b0;
    #200 unknown += count_unknown(outputs);
    por_n = 1'b1;
    #100 unknown += count_unknown(outputs);
    en = 1'b1;
    repeat (10) @(posedge clk);
    #1 unknown += count_unknown(outputs);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule

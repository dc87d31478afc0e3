`timescale 1ns / 1ps

module sequencer_tb;

  localparam real CLOCK_PERIOD = 50.0;
  localparam int  RUN_CYCLES   = 1000;

  logic       clk = 1'b0;
  logic       en;
  logic       start = 1'b0;
  logic       cmp = 1'b0;
  logic       test, sel, kick, done, pass1, pass2;
  logic [7:0] count1, count2;
  logic [21:0] outputs;

  int failures = 0;
  bit reset_seen = 1'b0;
  bit x_reported = 1'b0;

  sequencer dut (
    .clk   (clk),
    .en    (en),
    .start (start),
    .cmp   (cmp),
    .test  (test),
    .sel   (sel),
    .kick  (kick),
    .done  (done),
    .pass1 (pass1),
    .pass2 (pass2),
    .count1(count1),
    .count2(count2)
  );

  assign outputs = {count2, count1, pass2, pass1, done, kick, sel, test};

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // comparator model per section
  real         period[2];
  real         onset[2];
  int          toggle_limit[2];
  logic        rest_level[2];
  int          pause_after[2];
  real         pause[2];
  int unsigned selection = 0;
  realtime     selected_at[2];
  realtime     kick_rise, kick_fall, judged_at;

  task automatic drive(input int section, input int unsigned token);
    int toggles = 0;

    cmp = rest_level[section];
    if (period[section] <= 0.0) return;
    #(onset[section]);
    while (token == selection && toggles < 4000
           && (toggle_limit[section] < 0 || toggles < toggle_limit[section])) begin
      cmp = ~cmp;
      toggles++;
      #(period[section] / 2.0);
      if (toggles == pause_after[section]) #(pause[section]);
    end
  endtask

  always @(test or sel) begin
    selection++;
    if (test === 1'b1) begin
      selected_at[sel] = $realtime;
      fork
        drive(sel, selection);
      join_none
    end else begin
      cmp = 1'b0;
    end
  end

  always @(posedge kick) kick_rise = $realtime;
  always @(negedge kick) kick_fall = $realtime;
  always @(posedge done) judged_at = $realtime;

  // checks
  task automatic check(input bit condition, input string message);
    if (!condition) begin
      failures++;
      $display("miss: %s", message);
    end
  endtask

  // reduction rather than $isunknown, which misreads concatenations in Icarus
  function automatic bit unknown(input logic [21:0] value);
    return (^value) === 1'bx;
  endfunction

  task automatic check_reset_outputs(input string label);
    check(!unknown(outputs), $sformatf("%s: an output is unknown", label));
    check(outputs === '0, $sformatf("%s: outputs not at their reset values", label));
  endtask

  always @(negedge clk) begin
    if (reset_seen && !x_reported && unknown(outputs)) begin
      x_reported = 1'b1;
      failures++;
      $display("miss: an output went unknown at %0t", $realtime);
    end
  end

  function automatic int count_floor(input real wave_period);
    return $rtoi(8.0 * wave_period / CLOCK_PERIOD);
  endfunction

  function automatic int count_ceil(input real wave_period);
    real cycles = 8.0 * wave_period / CLOCK_PERIOD;
    return ($itor($rtoi(cycles)) == cycles) ? $rtoi(cycles) : $rtoi(cycles) + 1;
  endfunction

  task automatic set_section(input int section, input real wave_period, input real start_delay,
                             input int limit, input logic level);
    period[section]       = wave_period;
    onset[section]        = start_delay;
    toggle_limit[section] = limit;
    rest_level[section]   = level;
    pause_after[section]  = 0;
    pause[section]        = 0.0;
  endtask

  // one self-test, checked against the expected verdicts and count ranges
  task automatic run_case(input string name, input bit expect1, input bit expect2,
                          input int low1, input int high1, input int low2, input int high2);
    bit finished = 1'b0;

    @(negedge clk);
    start = 1'b1;
    for (int cycle = 0; cycle < RUN_CYCLES && !finished; cycle++) begin
      @(negedge clk);
      finished = done;
    end

    $display("%-28s done=%0b pass1=%0b pass2=%0b count1=%0d count2=%0d",
             name, done, pass1, pass2, count1, count2);
    check(finished, $sformatf("%s: done never rose", name));
    check(test == 1'b0, $sformatf("%s: test still high at done", name));
    check(pass1 == expect1, $sformatf("%s: pass1 is %0b", name, pass1));
    check(pass2 == expect2, $sformatf("%s: pass2 is %0b", name, pass2));
    check(count1 >= low1 && count1 <= high1,
          $sformatf("%s: count1 %0d outside %0d to %0d", name, count1, low1, high1));
    check(count2 >= low2 && count2 <= high2,
          $sformatf("%s: count2 %0d outside %0d to %0d", name, count2, low2, high2));

    // done holds with start, then clears
    repeat (20) @(negedge clk);
    check(done == 1'b1, $sformatf("%s: done fell while start was high", name));
    start = 1'b0;
    repeat (5) @(negedge clk);
    check(done == 1'b0, $sformatf("%s: done still high after start fell", name));
    check(pass1 == 1'b0 && pass2 == 1'b0, $sformatf("%s: verdicts kept after done", name));
    repeat (5) @(negedge clk);
  endtask

  task automatic good_sections();
    set_section(0, 625.0, 1317.3, -1, 1'b0);
    set_section(1, 625.0, 1291.9, -1, 1'b0);
  endtask

  int good_low, good_high;
  bit gate_moved;

  initial begin
    good_low  = count_floor(625.0);
    good_high = count_ceil(625.0);

    // power-up with en low
    #2 en = 1'b0;
    #11;
    check_reset_outputs("reset");
    repeat (4) @(negedge clk);
    en = 1'b1;
    repeat (4) @(negedge clk);
    check_reset_outputs("after reset release");
    reset_seen = 1'b1;

    good_sections();
    run_case("good", 1'b1, 1'b1, good_low, good_high, good_low, good_high);
    check(kick_rise - selected_at[1] == 1000.0,
          $sformatf("good: kick %0.1f ns after selection", kick_rise - selected_at[1]));
    check(kick_fall - kick_rise == 200.0,
          $sformatf("good: kick %0.1f ns wide", kick_fall - kick_rise));

    set_section(0, 0.0, 0.0, -1, 1'b0);
    set_section(1, 0.0, 0.0, -1, 1'b0);
    run_case("cmp stuck low", 1'b0, 1'b0, 0, 0, 0, 0);
    check(selected_at[1] - selected_at[0] == 5000.0,
          $sformatf("cmp stuck low: section 1 left after %0.1f ns", selected_at[1] - selected_at[0]));
    check(judged_at - selected_at[1] <= 5100.0,
          $sformatf("cmp stuck low: judged %0.1f ns after section 2", judged_at - selected_at[1]));

    set_section(0, 0.0, 0.0, -1, 1'b1);
    set_section(1, 0.0, 0.0, -1, 1'b1);
    run_case("cmp stuck high", 1'b0, 1'b0, 0, 0, 0, 0);

    good_sections();
    set_section(0, 625.0, 1317.3, 3, 1'b0);
    run_case("three toggles then silence", 1'b0, 1'b0, 0, 0, good_low, good_high);

    good_sections();
    set_section(0, 625.0, 1317.3, 4, 1'b0);
    run_case("four toggles then silence", 1'b0, 1'b0, 0, 0, good_low, good_high);

    good_sections();
    set_section(0, 625.0, 1317.3, 4, 1'b0);
    pause_after[0] = 3;
    pause[0]       = 1000.0;
    run_case("gap before fourth toggle", 1'b0, 1'b0, 0, 0, good_low, good_high);

    good_sections();
    pause_after[1] = 3;
    pause[1]       = 1000.0;
    run_case("gap then steady", 1'b1, 1'b1, good_low, good_high, good_low, good_high);

    good_sections();
    set_section(0, 625.0, 6013.1, -1, 1'b0);
    run_case("section 1 starts at 6 us", 1'b0, 1'b0, 0, 0, good_low, good_high);

    good_sections();
    set_section(1, 625.0, 6002.7, -1, 1'b0);
    run_case("section 2 starts at 6 us", 1'b0, 1'b0, good_low, good_high, 0, 0);

    good_sections();
    set_section(1, 687.5, 1291.9, -1, 1'b0);
    run_case("section 2 10% slow", 1'b0, 1'b0, good_low, good_high,
             count_floor(687.5), count_ceil(687.5));

    good_sections();
    set_section(0, 662.5, 1317.3, -1, 1'b0);
    run_case("ratio edge inside", 1'b1, 1'b1, count_floor(662.5), count_ceil(662.5),
             good_low, good_high);

    good_sections();
    set_section(0, 668.75, 1317.3, -1, 1'b0);
    run_case("ratio edge outside", 1'b0, 1'b0, count_floor(668.75), count_ceil(668.75),
             good_low, good_high);

    set_section(0, 468.75, 1317.3, -1, 1'b0);
    set_section(1, 468.75, 1291.9, -1, 1'b0);
    run_case("window low edge", 1'b1, 1'b1, 75, 75, 75, 75);

    set_section(0, 937.5, 1317.3, -1, 1'b0);
    set_section(1, 937.5, 1291.9, -1, 1'b0);
    run_case("window high edge", 1'b1, 1'b1, 150, 150, 150, 150);

    set_section(0, 350.0, 1317.3, -1, 1'b0);
    set_section(1, 350.0, 1291.9, -1, 1'b0);
    run_case("count below window", 1'b0, 1'b0, 56, 56, 56, 56);

    good_sections();
    set_section(0, 1000.0, 1317.3, -1, 1'b0);
    run_case("section 1 past COUNT_MAX", 1'b0, 1'b0, 151, 151, good_low, good_high);

    good_sections();
    set_section(1, 1250.0, 1291.9, -1, 1'b0);
    run_case("section 2 past COUNT_MAX", 1'b0, 1'b0, good_low, good_high, 151, 151);

    // en dropped while section 2 counts
    good_sections();
    @(negedge clk);
    start = 1'b1;
    for (int cycle = 0; cycle < RUN_CYCLES && !(sel && count2 > 8'd20); cycle++) @(negedge clk);
    check(sel && count2 > 8'd20, "en drop: section 2 never counted");
    #7.3;
    en = 1'b0;
    #1;
    check_reset_outputs("en dropped");
    gate_moved = 1'b0;
    fork
      repeat (10) @(posedge clk);
      begin
        @(posedge dut.gated_clk);
        gate_moved = 1'b1;
      end
    join_any
    disable fork;
    check(!gate_moved, "en dropped: gated clock still running");
    check_reset_outputs("en held low with start high");
    start = 1'b0;
    repeat (3) @(negedge clk);
    en = 1'b1;
    repeat (4) @(negedge clk);
    check_reset_outputs("en raised again");
    run_case("good after en drop", 1'b1, 1'b1, good_low, good_high, good_low, good_high);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

`timescale 1ns / 1ps

module sequencer_tb;

  localparam real CLOCK_PERIOD = 50.0;
  localparam int  RUN_CYCLES   = 1000;
  localparam int  FINE_CYCLES  = 8000;
  localparam int  TUNE_CYCLES  = 8000;

  localparam int  TRIM_DEFAULT     = 32;
  localparam int  SEARCH_FINE_BITS = 2;
  localparam int  TARGET_0         = 380;
  localparam int  TARGET_16        = 387;
  localparam int  TARGET_32        = 390;
  localparam int  TARGET_48        = 395;
  localparam int  TARGET_63        = 398;
  localparam real SINE_STEP    = 5.0;

  logic       clk = 1'b0;
  logic       en;
  logic       start = 1'b0;
  logic       cmp = 1'b0;
  logic       fine = 1'b0;
  logic       tune = 1'b0;
  logic       por_n;
  logic       tuned;
  logic [5:0] trim;
  logic       test, sel, kick, done, pass1, pass2, route, pol;
  logic [4:0] code;
  logic [7:0] count1, count2;
  logic [9:0] fcount1, fcount2, rcount1, rcount2;
  logic [5:0] amp1, amp2;
  logic [80:0] outputs;

  int failures = 0;
  bit reset_seen = 1'b0;
  bit x_reported = 1'b0;

  // the fine-mode edge cases below are drawn for these windows, so that every rule is tested at both
  // edges whatever defaults the model's budget gives; the defaults themselves are judged around the model.
  // The search's edge cases are drawn for these targets in the same way.
  sequencer #(
    .FINE_COUNT_MIN  (300),
    .FINE_COUNT_MAX  (600),
    .FINE_RATIO_LOW  (1013),
    .FINE_RATIO_HIGH (1055),
    .ROUTE_RATIO_LOW (700),
    .ROUTE_RATIO_HIGH(760),
    .AMP_MIN         (8),
    .AMP_MAX         (50),
    .AMP_DIFF        (6),
    .TRIM_DEFAULT    (TRIM_DEFAULT),
    .SEARCH_FINE_BITS(SEARCH_FINE_BITS),
    .TARGET_0        (TARGET_0),
    .TARGET_16       (TARGET_16),
    .TARGET_32       (TARGET_32),
    .TARGET_48       (TARGET_48),
    .TARGET_63       (TARGET_63)
  ) dut (
    .clk   (clk),
    .en    (en),
    .start (start),
    .cmp    (cmp),
    .fine   (fine),
    .tune   (tune),
    .por_n  (por_n),
    .test   (test),
    .sel    (sel),
    .kick   (kick),
    .route  (route),
    .pol    (pol),
    .code   (code),
    .done   (done),
    .pass1  (pass1),
    .pass2  (pass2),
    .fcount1(fcount1),
    .fcount2(fcount2),
    .rcount1(rcount1),
    .rcount2(rcount2),
    .amp1   (amp1),
    .amp2   (amp2),
    .count1 (count1),
    .count2 (count2),
    .trim   (trim),
    .tuned  (tuned)
  );

  assign outputs = {amp2, amp1, rcount2, rcount1, fcount2, fcount1, code, pol, route,
                    count2, count1, pass2, pass1, done, kick, sel, test};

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

  // sine-like comparator model for fine mode
  // cmp is high while amplitude x sin + offset exceeds the threshold, all in
  // threshold steps. Crossings are computed, so counts are exact, and the
  // threshold and route are read again at least every SINE_STEP.
  localparam real PI = 3.14159265358979;

  bit  sine_model = 1'b0;
  real amplitude[2];
  real offset[2];
  real route_period[2];
  real route_stop[2];

  task automatic sine_drive(input int section, input int unsigned token);
    real     phase = 0.0;
    real     wave, level, threshold, low_crossing, high_crossing, ahead, wait_time;
    realtime last, routed_at = -1.0;

    cmp = 1'b0;
    #(onset[section]);
    last = $realtime;
    while (token == selection) begin
      wave  = (route && route_period[section] > 0.0) ? route_period[section] : period[section];
      phase = phase + ($realtime - last) / wave;
      phase = phase - $floor(phase);
      last  = $realtime;
      if (route && routed_at < 0.0) routed_at = $realtime;

      level = amplitude[section];
      if (route_stop[section] >= 0.0 && routed_at >= 0.0 && $realtime - routed_at >= route_stop[section])
        level = 0.0;

      threshold = ((pol ? -1.0 : 1.0) * code - offset[section]);
      if (level <= 0.0 || threshold >= level || threshold <= -level) begin
        cmp = threshold < 0.0;
        #(SINE_STEP);
      end else begin
        low_crossing  = $asin(threshold / level) / (2.0 * PI);
        high_crossing = 0.5 - low_crossing;
        ahead = phase_to(low_crossing, phase);
        if (phase_to(high_crossing, phase) < ahead) ahead = phase_to(high_crossing, phase);
        cmp = level * $sin(2.0 * PI * (phase + ahead / 2.0)) > threshold;
        wait_time = ahead * wave;
        if (wait_time < 0.001) wait_time = 0.001;
        #((wait_time < SINE_STEP) ? wait_time : SINE_STEP);
      end
    end
  endtask

  function automatic real phase_to(input real crossing, input real phase);
    real distance = crossing - phase;
    distance = distance - $floor(distance);
    return (distance <= 1.0e-12) ? 1.0 : distance;
  endfunction

  // section 1 under the cutoff search
  // the period follows the trim code as C0 + code * unit would, given as
  // 32-period counts at code 0 and per code step, so that each trial's count is
  // a whole number of cycles. Edges are placed on absolute times, so the
  // rounding of delays to 1 ps does not build up.
  bit tune_model = 1'b0;
  int tune_base;
  int tune_step;
  int tune_dead;

  function automatic int tune_counts(input int trim_code);
    return tune_base + tune_step * trim_code;
  endfunction

  function automatic bit tune_alive(input int trim_code);
    return tune_dead < 0 || trim_code < tune_dead;
  endfunction

  task automatic tune_drive(input int unsigned token);
    realtime edge_at;

    cmp = 1'b0;
    #(onset[0]);
    edge_at = $realtime;
    while (token == selection) begin
      if (tune_alive(trim)) begin
        cmp = ~cmp;
        edge_at = edge_at + CLOCK_PERIOD * tune_counts(trim) / 64.0;
        #(edge_at - $realtime);
      end else begin
        #(CLOCK_PERIOD);
        edge_at = $realtime;
      end
    end
  endtask

  always @(test or sel) begin
    selection++;
    if (test === 1'b1) begin
      selected_at[sel] = $realtime;
      if (tune_model) begin
        fork
          tune_drive(selection);
        join_none
      end else if (sine_model) begin
        fork
          sine_drive(sel, selection);
        join_none
      end else begin
        fork
          drive(sel, selection);
        join_none
      end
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
  function automatic bit unknown(input logic [80:0] value);
    return (^value) === 1'bx;
  endfunction

  task automatic check_reset_outputs(input string label);
    check(!unknown(outputs) && !unknown({tuned, trim}), $sformatf("%s: an output is unknown", label));
    check(outputs === '0 && tuned === 1'b0, $sformatf("%s: outputs not at their reset values", label));
  endtask

  always @(negedge clk) begin
    if (reset_seen && !x_reported && (unknown(outputs) || unknown({tuned, trim}))) begin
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

  // gated clock monitors
  int      gated_edges = 0;
  int      missed_edges = 0;
  bit      expect_running = 1'b0;
  realtime gated_rise = 0.0, gated_fall = 0.0;

  always @(posedge dut.gated_clk) begin
    gated_edges++;
    if (gated_fall > 0.0 && $realtime - gated_fall < CLOCK_PERIOD / 2.0 - 0.01) begin
      failures++;
      $display("miss: gated clock low for only %0.3f ns at %0t", $realtime - gated_fall, $realtime);
    end
    gated_rise = $realtime;
  end

  always @(negedge dut.gated_clk) begin
    if ($realtime - gated_rise < CLOCK_PERIOD / 2.0 - 0.01) begin
      failures++;
      $display("miss: gated clock high for only %0.3f ns at %0t", $realtime - gated_rise, $realtime);
    end
    gated_fall = $realtime;
  end

  always @(posedge clk) begin
    #1;
    if (expect_running && dut.gated_clk !== 1'b1) missed_edges++;
  end

  task automatic check_gate_still(input string label, input int cycles);
    int edges_before = gated_edges;
    repeat (cycles) @(posedge clk);
    check(gated_edges == edges_before,
          $sformatf("%s: gated clock ran %0d edges while idle", label, gated_edges - edges_before));
  endtask

  // one fine-mode self-test with exact expected results (a negative value is not checked)
  task automatic run_fine(input string name, input bit expect1, input bit expect2,
                          input int want_f1, input int want_f2, input int want_r1, input int want_r2,
                          input int want_a1, input int want_a2);
    bit finished = 1'b0;

    sine_model = 1'b1;
    fine       = 1'b1;
    @(negedge clk);
    start = 1'b1;
    for (int cycle = 0; cycle < FINE_CYCLES && !finished; cycle++) begin
      @(negedge clk);
      finished = done;
    end

    $display("%-28s done=%0b pass1=%0b pass2=%0b fcount=%0d,%0d rcount=%0d,%0d amp=%0d,%0d",
             name, done, pass1, pass2, fcount1, fcount2, rcount1, rcount2, amp1, amp2);
    check(finished, $sformatf("%s: done never rose", name));
    check(test == 1'b0 && route == 1'b0 && pol == 1'b0 && code == 5'd0,
          $sformatf("%s: a drive still asserted at done", name));
    check(count1 == 8'd0 && count2 == 8'd0, $sformatf("%s: short counts not zero in fine mode", name));
    check(pass1 == expect1, $sformatf("%s: pass1 is %0b", name, pass1));
    check(pass2 == expect2, $sformatf("%s: pass2 is %0b", name, pass2));
    check(want_f1 < 0 || fcount1 == want_f1, $sformatf("%s: fcount1 %0d, expected %0d", name, fcount1, want_f1));
    check(want_f2 < 0 || fcount2 == want_f2, $sformatf("%s: fcount2 %0d, expected %0d", name, fcount2, want_f2));
    check(want_r1 < 0 || rcount1 == want_r1, $sformatf("%s: rcount1 %0d, expected %0d", name, rcount1, want_r1));
    check(want_r2 < 0 || rcount2 == want_r2, $sformatf("%s: rcount2 %0d, expected %0d", name, rcount2, want_r2));
    check(want_a1 < 0 || amp1 == want_a1, $sformatf("%s: amp1 %0d, expected %0d", name, amp1, want_a1));
    check(want_a2 < 0 || amp2 == want_a2, $sformatf("%s: amp2 %0d, expected %0d", name, amp2, want_a2));

    repeat (20) @(negedge clk);
    check(done == 1'b1, $sformatf("%s: done fell while start was high", name));
    start = 1'b0;
    repeat (5) @(negedge clk);
    check(done == 1'b0, $sformatf("%s: done still high after start fell", name));
    repeat (5) @(negedge clk);
    fine       = 1'b0;
    sine_model = 1'b0;
  endtask

  // a section of the sine model by its 32-period counts, amplitude and offset in threshold steps
  task automatic set_fine(input int section, input int counts, input int routed,
                          input real level, input real shift);
    period[section]       = 50.0 * counts / 32.0;
    route_period[section] = 50.0 * routed / 32.0;
    amplitude[section]    = level;
    offset[section]       = shift;
    route_stop[section]   = -1.0;
    onset[section]        = section ? 1291.9 : 1317.3;
  endtask

  task automatic good_fine();
    set_fine(0, 400, 290, 10.35, 0.0);
    set_fine(1, 404, 293, 10.35, 0.0);
  endtask

  task automatic good_sections();
    set_section(0, 625.0, 1317.3, -1, 1'b0);
    set_section(1, 625.0, 1291.9, -1, 1'b0);
  endtask

  // cutoff search
  function automatic int target_count(input int trim_code);
    int knots[5] = '{0, 16, 32, 48, 63};
    int values[5] = '{TARGET_0, TARGET_16, TARGET_32, TARGET_48, TARGET_63};
    int segment = trim_code <= 16 ? 0 : trim_code <= 32 ? 1 : trim_code <= 48 ? 2 : 3;
    real share = real'(trim_code - knots[segment]) / real'(knots[segment + 1] - knots[segment]);
    return values[segment] + $rtoi($floor((values[segment + 1] - values[segment]) * share + 0.5));
  endfunction

  task automatic set_tune(input int base, input int step, input int dead);
    tune_base = base;
    tune_step = step;
    tune_dead = dead;
    onset[0]  = 1317.3;
  endtask

  // the search as the rule makes it on the model's counts
  int    planned_trials[6];
  bit    planned_keeps[6];
  int    planned_length;
  int    planned_code;
  int    planned_count;
  bit    planned_tuned;
  string planned_edges;

  task automatic plan_search(input string name, input int held);
    int kept, trial, counts, goal, scaled;
    bit coarse;

    kept = 0;
    planned_length = 0;
    planned_edges = "";
    planned_tuned = 1'b1;
    planned_count = 0;
    for (int position = 5; position >= 0; position--) begin
      trial  = kept | (1 << position);
      counts = tune_counts(trial);
      goal   = target_count(trial);
      coarse = position >= SEARCH_FINE_BITS;
      planned_trials[planned_length] = trial;
      planned_length++;
      if (!tune_alive(trial)) begin
        planned_tuned = 1'b0;
        planned_count = 0;
        break;
      end

      // an 8-period count is exact only for a multiple of 4
      check(!coarse || counts % 4 == 0,
            $sformatf("%s: trial %0d counts %0d, not a whole 8-period count", name, trial, counts));
      if (counts == goal)     planned_edges = {planned_edges, coarse ? " keep8" : " keep32"};
      if (counts == goal + 1) planned_edges = {planned_edges, coarse ? " drop8" : " drop32"};

      planned_keeps[planned_length - 1] = counts <= goal;
      if (counts <= goal) begin
        kept   = trial;
        scaled = counts;
      end else if (coarse) begin
        scaled = 4 * (goal / 4 + 1);
      end else begin
        scaled = goal + 1;
      end
      planned_count = scaled < counts ? scaled : counts;
    end
    planned_code = planned_tuned ? kept : held;
  endtask

  // trial codes as the sequencer drives them, and the drives it must leave alone
  // fixed arrays rather than queues, which Icarus does not pass or compare reliably
  bit    tune_watch = 1'b0;
  int    seen_trials[6];
  int    seen_length = 0;
  int    extra_trials = 0;
  int    stray_drives = 0;
  int    trial_rises[64];
  string seen_list, planned_list;

  // rising edges of cmp in each trial, to tell an 8-period count from a 32-period one
  always @(posedge cmp) begin
    if (tune_watch && test === 1'b1) trial_rises[trim]++;
  end

  always @(negedge clk) begin
    if (tune_watch && test === 1'b1) begin
      if (seen_length == 0 || seen_trials[seen_length - 1] != trim) begin
        if (seen_length < 6) begin
          seen_trials[seen_length] = trim;
          seen_length++;
        end else begin
          extra_trials++;
        end
      end
      if (sel !== 1'b0 || route !== 1'b0 || pol !== 1'b0 || code !== 5'd0) stray_drives++;
    end
  end

  // one cutoff search, checked against the plan; edge names the decision the case is drawn for
  task automatic run_tune(input string name, input string edge_name);
    bit finished = 1'b0;
    int held, cycles;

    held = trim;
    plan_search(name, held);
    check(edge_name == "" || planned_edges.len() > 0 && planned_edges.substr(1, planned_edges.len() - 1) == edge_name,
          $sformatf("%s: drawn for%s, which the plan does not reach alone", name, planned_edges));

    tune_model   = 1'b1;
    tune         = 1'b1;
    tune_watch   = 1'b1;
    stray_drives = 0;
    extra_trials = 0;
    seen_length  = 0;
    foreach (trial_rises[index]) trial_rises[index] = 0;
    @(negedge clk);
    start = 1'b1;
    repeat (2) @(negedge clk);
    expect_running = 1'b1;
    missed_edges   = 0;
    cycles = 2;
    while (cycles < TUNE_CYCLES && !finished) begin
      @(negedge clk);
      cycles++;
      finished = done;
    end
    tune_watch = 1'b0;

    seen_list    = "";
    planned_list = "";
    for (int index = 0; index < seen_length; index++) seen_list = {seen_list, $sformatf(" %0d", seen_trials[index])};
    for (int index = 0; index < planned_length; index++)
      planned_list = {planned_list, $sformatf(" %0d", planned_trials[index])};
    $display("%-28s done=%0b tuned=%0b trim=%0d fcount1=%0d cycles=%0d trials%s",
             name, done, tuned, trim, fcount1, cycles, seen_list);
    check(finished, $sformatf("%s: done never rose", name));
    check(test == 1'b0 && kick == 1'b0, $sformatf("%s: a drive still asserted at done", name));
    check(tuned == planned_tuned, $sformatf("%s: tuned is %0b", name, tuned));
    check(trim == planned_code, $sformatf("%s: trim %0d, expected %0d", name, trim, planned_code));
    check(fcount1 == planned_count, $sformatf("%s: fcount1 %0d, expected %0d", name, fcount1, planned_count));
    check(seen_list == planned_list && extra_trials == 0 && seen_length > 0,
          $sformatf("%s: trials%s, expected%s", name, seen_list, planned_list));
    // settling, the kick and qualification take a few periods besides the count
    for (int index = 0; index < planned_length && index < seen_length; index++) begin
      if (5 - index >= SEARCH_FINE_BITS)
        check(trial_rises[planned_trials[index]] <= 20,
              $sformatf("%s: trial %0d ran %0d periods, more than an 8-period count needs", name,
                        planned_trials[index], trial_rises[planned_trials[index]]));
      else if (planned_keeps[index])
        check(trial_rises[planned_trials[index]] >= 32,
              $sformatf("%s: trial %0d kept after %0d periods", name, planned_trials[index],
                        trial_rises[planned_trials[index]]));
    end
    check(stray_drives == 0, $sformatf("%s: sel, route or the threshold driven in %0d cycles", name, stray_drives));
    check(pass1 == 1'b0 && pass2 == 1'b0 && count1 == 8'd0 && count2 == 8'd0 && fcount2 == 10'd0
          && rcount1 == 10'd0 && rcount2 == 10'd0 && amp1 == 6'd0 && amp2 == 6'd0,
          $sformatf("%s: a self-test result is not zero", name));

    repeat (20) @(negedge clk);
    check(done == 1'b1 && tuned == planned_tuned, $sformatf("%s: done or tuned fell while start was high", name));
    expect_running = 1'b0;
    start = 1'b0;
    check(missed_edges == 0, $sformatf("%s: %0d raw edges without a gated edge before start fell", name, missed_edges));
    repeat (5) @(negedge clk);
    check(done == 1'b0 && tuned == 1'b0, $sformatf("%s: done or tuned kept after start fell", name));
    check(trim == planned_code, $sformatf("%s: trim %0d after start fell", name, trim));
    repeat (5) @(negedge clk);
    tune       = 1'b0;
    tune_model = 1'b0;
  endtask

  int good_low, good_high;
  int waited, edges_at_start;
  bit gate_moved;

  initial begin
    good_low  = count_floor(625.0);
    good_high = count_ceil(625.0);

    // power-up with en low
    #2 en = 1'b0;
    por_n = 1'b0;
    #11;
    check_reset_outputs("reset");
    check(trim === 6'(TRIM_DEFAULT), $sformatf("reset: trim %0d, expected the default", trim));
    repeat (2) @(negedge clk);
    por_n = 1'b1;
    repeat (2) @(negedge clk);
    en = 1'b1;
    repeat (4) @(negedge clk);
    check_reset_outputs("after reset release");
    check(trim === 6'(TRIM_DEFAULT), $sformatf("after reset release: trim %0d, expected the default", trim));
    reset_seen = 1'b1;
    check_gate_still("en high and idle after reset", 100);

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

    check_gate_still("good after en drop", 100);

    // gated clock over one self-test and its report
    good_sections();
    @(negedge clk);
    #3.7 start = 1'b1;
    waited = 0;
    edges_at_start = gated_edges;
    while (gated_edges == edges_at_start && waited < 10) begin
      @(posedge clk);
      #2 waited++;
    end
    check(gated_edges > edges_at_start && waited <= 2,
          $sformatf("gating: first gated edge %0d raw edges after start", waited));
    expect_running = 1'b1;
    missed_edges   = 0;
    for (int cycle = 0; cycle < RUN_CYCLES && !done; cycle++) @(negedge clk);
    check(done, "gating: done never rose");
    repeat (30) @(negedge clk);
    expect_running = 1'b0;
    start = 1'b0;
    check(missed_edges == 0, $sformatf("gating: %0d raw edges without a gated edge between start and its fall",
                                       missed_edges));
    repeat (4) @(negedge clk);
    check(!done, "gating: done kept after start fell");
    check_gate_still("gating: after the report", 200);

    // a second start soon after the first is released
    for (int gap_cycles = 1; gap_cycles <= 4; gap_cycles++) begin
      good_sections();
      @(negedge clk);
      start = 1'b1;
      for (int cycle = 0; cycle < RUN_CYCLES && !done; cycle++) @(negedge clk);
      repeat (3) @(negedge clk);
      start = 1'b0;
      repeat (gap_cycles) @(negedge clk);
      start = 1'b1;
      for (int cycle = 0; cycle < 6 && done; cycle++) @(negedge clk);
      check(!done, $sformatf("second start after %0d cycles: done never fell", gap_cycles));
      for (int cycle = 0; cycle < RUN_CYCLES && !done; cycle++) @(negedge clk);
      check(done && pass1 && pass2, $sformatf("second start after %0d cycles: not seen", gap_cycles));
      start = 1'b0;
      repeat (10) @(negedge clk);
    end
    check_gate_still("after the second starts", 50);

    // a start pulse of just over one period, at every phase of the clock
    for (int phase_step = 0; phase_step < 25; phase_step++) begin
      good_sections();
      en = 1'b0;
      repeat (2) @(negedge clk);
      en = 1'b1;
      repeat (8) @(negedge clk);
      @(posedge clk);
      #(phase_step * 2.03);
      start = 1'b1;
      #(CLOCK_PERIOD + 2.0);
      start = 1'b0;
      repeat (4) @(negedge clk);
      check(test === 1'b1, $sformatf("start pulse %0.2f ns after a rising edge: lost", phase_step * 2.03));
    end
    en = 1'b0;
    repeat (2) @(negedge clk);
    check_gate_still("en low", 50);
    en = 1'b1;
    repeat (8) @(negedge clk);
    check_reset_outputs("after the start pulses");
    check_gate_still("en high and idle", 200);

    // fine mode
    good_fine();
    run_fine("fine good", 1'b1, 1'b1, 400, 404, 290, 293, 20, 20);

    good_fine();
    offset[0] = 3.0;
    offset[1] = -2.0;
    run_fine("fine comparator offset", 1'b1, 1'b1, 400, 404, 290, 293, 20, 20);

    set_fine(0, 300, 218, 10.35, 0.0);
    set_fine(1, 300, 218, 10.35, 0.0);
    run_fine("fine count low inside", 1'b1, 1'b1, 300, 300, 218, 218, 20, 20);

    set_fine(0, 299, 217, 10.35, 0.0);
    set_fine(1, 300, 218, 10.35, 0.0);
    run_fine("fine count low outside", 1'b0, 1'b1, 299, 300, 217, 218, 20, 20);

    set_fine(0, 600, 435, 10.35, 0.0);
    set_fine(1, 600, 435, 10.35, 0.0);
    run_fine("fine count high inside", 1'b1, 1'b1, 600, 600, 435, 435, 20, 20);

    set_fine(0, 601, 435, 10.35, 0.0);
    set_fine(1, 600, 435, 10.35, 0.0);
    run_fine("fine count high outside", 1'b0, 1'b0, 601, 600, 0, 435, 0, 20);

    good_fine();
    set_fine(0, 400, 274, 10.35, 0.0);
    run_fine("route ratio low inside", 1'b1, 1'b1, 400, 404, 274, 293, 20, 20);

    good_fine();
    set_fine(0, 400, 273, 10.35, 0.0);
    run_fine("route ratio low outside", 1'b0, 1'b1, 400, 404, 273, 293, 20, 20);

    good_fine();
    set_fine(0, 400, 296, 10.35, 0.0);
    run_fine("route ratio high inside", 1'b1, 1'b1, 400, 404, 296, 293, 20, 20);

    good_fine();
    set_fine(0, 400, 297, 10.35, 0.0);
    run_fine("route ratio high outside", 1'b0, 1'b1, 400, 404, 297, 293, 20, 20);

    good_fine();
    set_fine(1, 404, 277, 10.35, 0.0);
    run_fine("section 2 route low inside", 1'b1, 1'b1, 400, 404, 290, 277, 20, 20);

    good_fine();
    set_fine(1, 404, 276, 10.35, 0.0);
    run_fine("section 2 route low outside", 1'b1, 1'b0, 400, 404, 290, 276, 20, 20);

    good_fine();
    set_fine(1, 404, 299, 10.35, 0.0);
    run_fine("section 2 route high inside", 1'b1, 1'b1, 400, 404, 290, 299, 20, 20);

    good_fine();
    set_fine(1, 404, 300, 10.35, 0.0);
    run_fine("section 2 route high outside", 1'b1, 1'b0, 400, 404, 290, 300, 20, 20);

    good_fine();
    set_fine(1, 396, 287, 10.35, 0.0);
    run_fine("fine ratio low inside", 1'b1, 1'b1, 400, 396, 290, 287, 20, 20);

    good_fine();
    set_fine(1, 395, 287, 10.35, 0.0);
    run_fine("fine ratio low outside", 1'b0, 1'b0, 400, 395, 290, 287, 20, 20);

    good_fine();
    set_fine(1, 412, 299, 10.35, 0.0);
    run_fine("fine ratio high inside", 1'b1, 1'b1, 400, 412, 290, 299, 20, 20);

    good_fine();
    set_fine(1, 413, 299, 10.35, 0.0);
    run_fine("fine ratio high outside", 1'b0, 1'b0, 400, 413, 290, 299, 20, 20);

    good_fine();
    set_fine(0, 400, 290, 4.35, 0.0);
    set_fine(1, 404, 293, 6.35, 0.0);
    run_fine("amplitude low inside", 1'b1, 1'b1, 400, 404, 290, 293, 8, 12);

    good_fine();
    set_fine(0, 400, 290, 3.85, 0.5);
    set_fine(1, 404, 293, 6.35, 0.0);
    run_fine("amplitude low outside", 1'b0, 1'b1, 400, 404, 290, 293, 7, 12);

    good_fine();
    set_fine(0, 400, 290, 25.35, 0.0);
    set_fine(1, 404, 293, 23.35, 0.0);
    run_fine("amplitude high inside", 1'b1, 1'b1, 400, 404, 290, 293, 50, 46);

    good_fine();
    set_fine(0, 400, 290, 25.85, 0.5);
    set_fine(1, 404, 293, 23.35, 0.0);
    run_fine("amplitude high outside", 1'b0, 1'b1, 400, 404, 290, 293, 51, 46);

    good_fine();
    set_fine(1, 404, 293, 13.35, 0.0);
    run_fine("amplitude spread inside", 1'b1, 1'b1, 400, 404, 290, 293, 20, 26);

    good_fine();
    set_fine(1, 404, 293, 13.85, 0.5);
    run_fine("amplitude spread outside", 1'b0, 1'b0, 400, 404, 290, 293, 20, 27);

    good_fine();
    set_fine(0, 400, 290, 13.35, 0.0);
    run_fine("spread inside, other order", 1'b1, 1'b1, 400, 404, 290, 293, 26, 20);

    good_fine();
    set_fine(0, 400, 290, 13.85, 0.5);
    run_fine("spread outside, other order", 1'b0, 1'b0, 400, 404, 290, 293, 27, 20);

    good_fine();
    set_fine(0, 400, 290, 0.4, 0.0);
    set_fine(1, 404, 293, 0.4, 0.0);
    run_fine("amplitude codes at 0", 1'b0, 1'b0, 400, 404, 290, 293, 0, 0);

    good_fine();
    set_fine(0, 400, 290, 40.0, 0.0);
    set_fine(1, 404, 293, 40.0, 0.0);
    run_fine("amplitude codes at 31", 1'b0, 1'b0, 400, 404, 290, 293, 62, 62);

    good_fine();
    amplitude[0] = 0.0;
    run_fine("fine section 1 dead", 1'b0, 1'b0, 0, 404, 0, 293, 0, 20);

    good_fine();
    route_stop[1] = 3000.0;
    run_fine("section 2 stops when routed", 1'b0, 1'b0, 400, 404, 290, 601, 20, 0);

    // the specification's self-test after fine mode
    good_sections();
    run_case("good after fine mode", 1'b1, 1'b1, good_low, good_high, good_low, good_high);
    check(fcount1 == 10'd0 && rcount1 == 10'd0 && amp1 == 6'd0, "fine results kept into a short test");
    check_gate_still("idle at the end", 100);

    // cutoff search
    set_tune(248, 4, -1);
    run_tune("tune search", "");
    check(planned_code == 35, $sformatf("tune search: planned code %0d", planned_code));
    check_gate_still("tune search", 100);

    // en low after a search keeps the code, and en high without start leaves the clock stopped
    en = 1'b0;
    repeat (10) @(negedge clk);
    check(trim === 6'd35, $sformatf("tune en low: trim %0d", trim));
    check_reset_outputs("tune en low");
    check_gate_still("tune en low", 20);
    en = 1'b1;
    repeat (4) @(negedge clk);
    check_reset_outputs("tune en high");
    check_gate_still("tune en high without start", 200);
    $display("%-28s trim=%0d", "tune code held over en", trim);
    check(trim === 6'd35, $sformatf("tune en high without start: trim %0d", trim));

    set_tune(248, 4, 0);
    run_tune("tune section dead", "");

    set_tune(248, 4, 48);
    run_tune("tune dies mid-search", "");

    set_tune(356, 5, -1);
    run_tune("tune second search", "");
    check(planned_code == 5, $sformatf("tune second search: planned code %0d", planned_code));

    set_tune(196, 3, -1);
    run_tune("tune fast section", "");
    check(planned_code == 63, $sformatf("tune fast section: planned code %0d", planned_code));

    set_tune(240, 3, -1);
    run_tune("tune 8-period edge keeps", "keep8");

    set_tune(252, 3, -1);
    run_tune("tune 8-period edge drops", "drop8");

    set_tune(212, 3, -1);
    run_tune("tune 32-period edge keeps", "keep32");

    set_tune(216, 3, -1);
    run_tune("tune 32-period edge drops", "drop32");

    set_tune(248, 4, -1);
    fine = 1'b1;
    run_tune("tune with fine high", "");
    fine = 1'b0;

    // en dropped during a search keeps the old code
    set_tune(356, 5, -1);
    tune_model = 1'b1;
    tune       = 1'b1;
    @(negedge clk);
    start = 1'b1;
    for (int cycle = 0; cycle < TUNE_CYCLES && !(test && trim == 6'd16); cycle++) @(negedge clk);
    check(test && trim == 6'd16, "tune en drop: second trial never driven");
    en = 1'b0;
    #1;
    $display("%-28s trim=%0d", "tune en drop mid-search", trim);
    check(trim === 6'd35, $sformatf("tune en drop: trim %0d with en low", trim));
    check_reset_outputs("tune en drop");
    start = 1'b0;
    tune  = 1'b0;
    tune_model = 1'b0;
    repeat (3) @(negedge clk);
    en = 1'b1;
    repeat (4) @(negedge clk);
    check(trim === 6'd35, $sformatf("tune en drop: trim %0d after en rose", trim));

    // power-on reset with en high and with en low
    por_n = 1'b0;
    #1;
    check(trim === 6'(TRIM_DEFAULT), $sformatf("por_n with en high: trim %0d", trim));
    repeat (2) @(negedge clk);
    por_n = 1'b1;
    repeat (2) @(negedge clk);
    $display("%-28s trim=%0d", "por_n to the default", trim);
    check(trim === 6'(TRIM_DEFAULT), $sformatf("por_n released: trim %0d", trim));
    check_reset_outputs("por_n");

    set_tune(356, 5, -1);
    run_tune("tune from the default", "");
    en = 1'b0;
    por_n = 1'b0;
    repeat (2) @(negedge clk);
    por_n = 1'b1;
    repeat (2) @(negedge clk);
    check(trim === 6'(TRIM_DEFAULT), $sformatf("por_n with en low: trim %0d", trim));
    en = 1'b1;
    repeat (4) @(negedge clk);

    // the specification's self-test after a search
    good_sections();
    run_case("good after tune", 1'b1, 1'b1, good_low, good_high, good_low, good_high);
    check(fcount1 == 10'd0 && tuned == 1'b0, "search results kept into a short test");
    check(trim === 6'(TRIM_DEFAULT), $sformatf("good after tune: trim %0d", trim));
    check_gate_still("idle after the search cases", 100);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule

module sequencer #(
  parameter int COUNT_MIN     = 75,
  parameter int COUNT_MAX     = 150,
  parameter int RATIO_DIV     = 16,
  parameter int WAIT_CYCLES   = 20,
  parameter int KICK_CYCLES   = 4,
  parameter int START_TIMEOUT = 100,
  parameter int HALF_MAX      = 16,
  parameter int FINE_COUNT_MIN   = 269,
  parameter int FINE_COUNT_MAX   = 589,
  parameter int FINE_RATIO_LOW   = 1002,
  parameter int FINE_RATIO_HIGH  = 1045,
  parameter int ROUTE_RATIO_LOW  = 709,
  parameter int ROUTE_RATIO_HIGH = 753,
  parameter int AMP_MIN          = 35,
  parameter int AMP_MAX          = 54,
  parameter int AMP_DIFF         = 11,
  parameter int ROUTE_SETTLE     = 40,
  parameter int CODE_SETTLE      = 4,
  parameter int OBSERVE_CYCLES   = 64,
  parameter int TRIM_DEFAULT     = 32,
  parameter int SEARCH_FINE_BITS = 2,
  // 32-period target counts at the knot codes, from the model (make targets)
  parameter int TARGET_0         = 417,
  parameter int TARGET_16        = 412,
  parameter int TARGET_32        = 409,
  parameter int TARGET_48        = 407,
  parameter int TARGET_63        = 405
) (
  input  logic       clk,
  input  logic       en,
  input  logic       start,
  input  logic       cmp,
  input  logic       fine,
  input  logic       tune,
  input  logic       por_n,
  output logic       test,
  output logic       sel,
  output logic       kick,
  output logic       route,
  output logic       pol,
  output logic [4:0] code,
  output logic       done,
  output logic       pass1,
  output logic       pass2,
  output logic [9:0] fcount1,
  output logic [9:0] fcount2,
  output logic [9:0] rcount1,
  output logic [9:0] rcount2,
  output logic [5:0] amp1,
  output logic [5:0] amp2,
  output logic [7:0] count1,
  output logic [7:0] count2,
  output logic [5:0] trim,
  output logic       tuned
);

  localparam int TOGGLES     = 4;
  localparam int PERIODS     = 8;
  localparam int TIMER_BITS  = $clog2(START_TIMEOUT);
  localparam int GAP_BITS    = $clog2(HALF_MAX + 1);
  localparam int TOGGLE_BITS = $clog2(TOGGLES + 1);

  localparam int FINE_PERIODS = 32;
  localparam int EDGE_BITS    = $clog2(FINE_PERIODS);
  localparam int COUNT_BITS   = 10;
  localparam int RATIO_BITS   = 11;
  localparam int PRODUCT_BITS = COUNT_BITS + RATIO_BITS;
  localparam int OBSERVE_END  = CODE_SETTLE + OBSERVE_CYCLES - 1;
  localparam int DELAY_LONGEST = ROUTE_SETTLE > OBSERVE_END ? ROUTE_SETTLE : OBSERVE_END;
  localparam int DELAY_BITS   = $clog2(DELAY_LONGEST + 1);

  localparam int TRIM_BITS    = 6;
  localparam int TRIM_TOP     = 2 ** TRIM_BITS - 1;
  localparam int SCALED_BITS  = COUNT_BITS + 2;

  localparam logic [TIMER_BITS-1:0] KICK_FIRST = TIMER_BITS'(WAIT_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] KICK_LAST  = TIMER_BITS'(WAIT_CYCLES + KICK_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] TIMER_END  = TIMER_BITS'(START_TIMEOUT - 1);
  localparam logic [GAP_BITS-1:0]   GAP_END    = GAP_BITS'(HALF_MAX);

  localparam logic [COUNT_BITS-1:0] COUNT_LOW       = COUNT_BITS'(COUNT_MIN);
  localparam logic [COUNT_BITS-1:0] COUNT_HIGH      = COUNT_BITS'(COUNT_MAX);
  localparam logic [COUNT_BITS-1:0] FINE_LOW        = COUNT_BITS'(FINE_COUNT_MIN);
  localparam logic [COUNT_BITS-1:0] FINE_HIGH       = COUNT_BITS'(FINE_COUNT_MAX);
  localparam logic [DELAY_BITS-1:0] ROUTE_END       = DELAY_BITS'(ROUTE_SETTLE - 1);
  localparam logic [DELAY_BITS-1:0] OBSERVE_FIRST   = DELAY_BITS'(CODE_SETTLE);
  localparam logic [DELAY_BITS-1:0] OBSERVE_LAST    = DELAY_BITS'(OBSERVE_END);
  localparam logic [6:0]            AMP_LOW         = 7'(AMP_MIN);
  localparam logic [6:0]            AMP_HIGH        = 7'(AMP_MAX);
  localparam logic [6:0]            AMP_SPREAD      = 7'(AMP_DIFF);

  // parameter checks
  if (COUNT_MAX > 253) begin : g_count_headroom
    $error("COUNT_MAX must leave the 8-bit counters room to abort without wrapping");
  end
  if (WAIT_CYCLES + KICK_CYCLES >= START_TIMEOUT) begin : g_timeout_order
    $error("START_TIMEOUT must end after the kick");
  end
  if (FINE_COUNT_MAX > 1021 || FINE_COUNT_MIN > FINE_COUNT_MAX) begin : g_fine_headroom
    $error("FINE_COUNT_MAX must leave the 10-bit counters room to abort without wrapping");
  end
  if (FINE_RATIO_HIGH >= 2 ** RATIO_BITS || ROUTE_RATIO_HIGH >= 2 ** RATIO_BITS
      || FINE_RATIO_LOW > FINE_RATIO_HIGH || ROUTE_RATIO_LOW > ROUTE_RATIO_HIGH) begin : g_ratio_width
    $error("the ratio windows must be ordered and fit 11 bits");
  end
  if (AMP_MAX > 62 || AMP_MIN > AMP_MAX || AMP_DIFF > 62) begin : g_amp_range
    $error("the amplitude windows must lie within the 6-bit sum of two 5-bit codes");
  end
  if (ROUTE_SETTLE < 1 || CODE_SETTLE < 3 || OBSERVE_CYCLES < 1) begin : g_delays
    $error("ROUTE_SETTLE and OBSERVE_CYCLES must be positive and CODE_SETTLE must cover the synchroniser");
  end
  if (TARGET_0 < 1 || TARGET_16 < 1 || TARGET_32 < 1 || TARGET_48 < 1 || TARGET_63 < 1
      || TARGET_0 > 1019 || TARGET_16 > 1019 || TARGET_32 > 1019 || TARGET_48 > 1019 || TARGET_63 > 1019) begin : g_target_range
    $error("the targets must lie between 1 and 1019 to leave the 10-bit counters room to stop without wrapping");
  end
  if (TRIM_DEFAULT < 0 || TRIM_DEFAULT > TRIM_TOP || SEARCH_FINE_BITS < 0 || SEARCH_FINE_BITS > TRIM_BITS) begin : g_trim
    $error("TRIM_DEFAULT must be a 6-bit code and SEARCH_FINE_BITS at most 6");
  end

  typedef enum logic [3:0] {
    IDLE,
    SETTLE,
    PULSE,
    LISTEN,
    MEASURE,
    ROUTE_WAIT,
    ROUTE_SYNC,
    ROUTE_MEASURE,
    UNROUTE_WAIT,
    TRIAL,
    PRODUCT,
    JUDGE,
    REPORT
  } state_t;

  state_t                  state;
  logic                    gated_clk;
  logic                    gate_enable;
  logic                    wake;
  logic                    start_caught;
  logic                    start_seen;
  logic [1:0]              reset_sync;
  logic                    rst_n;
  logic [2:0]              cmp_sync;
  logic                    fine_mode;
  logic                    tune_mode;
  logic                    valid1;
  logic                    valid2;
  logic [TIMER_BITS-1:0]   timer;
  logic [DELAY_BITS-1:0]   delay;
  logic [GAP_BITS-1:0]     gap;
  logic [TOGGLE_BITS-1:0]  toggles;
  logic [EDGE_BITS-1:0]    edges;
  logic [COUNT_BITS-1:0]   cycles1;
  logic [COUNT_BITS-1:0]   cycles2;
  logic [2:0]              trial_bit;
  logic [4:0]              kept;
  logic [TRIM_BITS-1:0]    trial;
  logic [TRIM_BITS-1:0]    stored_flips;
  logic                    seen;
  logic [2:0]              check;
  logic [3:0]              step;
  logic [PRODUCT_BITS-1:0] product;
  logic                    route_bad1;
  logic                    route_bad2;
  logic                    ratio_bad;

  // start capture and clock gate
  // wake is taken on the falling edge, so an asynchronous start has half a
  // period to settle before the gate's latch closes on the rising edge. It
  // also holds the gate open while the reset synchroniser is released. The
  // start edge is read from start alone, because a flop released by rst_n
  // just ahead of its clock would otherwise take that held wake for a start.
  always_ff @(negedge clk or negedge en) begin
    if (!en) begin
      wake         <= 1'b0;
      start_caught <= 1'b0;
    end else begin
      wake         <= start | ~&reset_sync;
      start_caught <= start;
    end
  end

  assign gate_enable = wake | (state != IDLE);

  clock_gate gate (
    .clk      (clk),
    .enable   (gate_enable),
    .gated_clk(gated_clk)
  );

  always_ff @(posedge gated_clk or negedge en) begin
    if (!en) reset_sync <= '0;
    else     reset_sync <= {reset_sync[0], 1'b1};
  end

  assign rst_n = reset_sync[1];

  // input synchronisers
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      cmp_sync  <= '0;
      start_seen <= 1'b0;
    end else begin
      cmp_sync  <= {cmp_sync[1:0], cmp};
      start_seen <= start_caught;
    end
  end

  logic cmp_toggle, cmp_rise, cmp_level, start_level, start_rise;

  assign cmp_toggle  = cmp_sync[1] ^ cmp_sync[2];
  assign cmp_rise    = cmp_sync[1] & ~cmp_sync[2];
  assign cmp_level   = cmp_sync[1];
  assign start_level = start_caught;
  assign start_rise  = start_caught & ~start_seen;

  // toggle qualification
  logic [TOGGLE_BITS-1:0] toggles_next;
  logic                   qualified, timed_out;

  always_comb begin
    if (cmp_toggle) begin
      if (toggles != '0 && gap == GAP_END) toggles_next = TOGGLE_BITS'(1);
      else if (toggles == TOGGLE_BITS'(TOGGLES)) toggles_next = toggles;
      else toggles_next = toggles + 1'b1;
    end else if (gap == GAP_END) begin
      toggles_next = '0;
    end else begin
      toggles_next = toggles;
    end
  end

  assign qualified = toggles_next == TOGGLE_BITS'(TOGGLES);
  assign timed_out = timer == TIMER_END;

  // cutoff search
  logic [TRIM_TOP:0][COUNT_BITS-1:0] targets;
  logic [COUNT_BITS-1:0]             target, scaled_count;
  logic [SCALED_BITS-1:0]            scaled_next;
  logic [TRIM_BITS-1:0]              bit_mask, kept_trial;
  logic                              coarse, over_target;

  // target table, linear between the knots and rounded to the nearest count
  for (genvar entry = 0; entry <= TRIM_TOP; entry++) begin : g_target
    localparam int LOW     = entry <= 16 ? 0 : entry <= 32 ? 16 : entry <= 48 ? 32 : 48;
    localparam int HIGH    = entry <= 16 ? 16 : entry <= 32 ? 32 : entry <= 48 ? 48 : TRIM_TOP;
    localparam int AT_LOW  = entry <= 16 ? TARGET_0 : entry <= 32 ? TARGET_16 : entry <= 48 ? TARGET_32 : TARGET_48;
    localparam int AT_HIGH = entry <= 16 ? TARGET_16 : entry <= 32 ? TARGET_32 : entry <= 48 ? TARGET_48 : TARGET_63;
    localparam int SPAN    = AT_HIGH - AT_LOW;
    localparam int LENGTH  = HIGH - LOW;
    localparam int OFFSET  = (2 * SPAN * (entry - LOW) + (SPAN < 0 ? -LENGTH : LENGTH)) / (2 * LENGTH);
    assign targets[entry] = COUNT_BITS'(AT_LOW + OFFSET);
  end

  assign coarse       = trial_bit >= 3'(SEARCH_FINE_BITS);
  assign bit_mask     = TRIM_BITS'(1) << trial_bit;
  assign target       = targets[trial];
  assign scaled_next  = coarse ? {cycles1 + 1'b1, 2'b00} : SCALED_BITS'(cycles1 + 1'b1);
  assign scaled_count = coarse ? {cycles1[COUNT_BITS-3:0], 2'b00} : cycles1;
  assign over_target  = scaled_next > SCALED_BITS'(target);
  assign kept_trial   = over_target ? trial & ~bit_mask : trial;

  // period counts of the selected section
  logic [COUNT_BITS-1:0] count, routed;
  logic                  overflow, route_overflow, long_count, last_edge;

  assign count          = sel ? cycles2 : cycles1;
  assign routed         = sel ? rcount2 : rcount1;
  assign overflow       = count == (fine_mode ? FINE_HIGH : COUNT_HIGH);
  assign route_overflow = routed == FINE_HIGH;
  assign long_count     = fine_mode || (tune_mode && !coarse);
  assign last_edge      = cmp_rise && edges == EDGE_BITS'(long_count ? FINE_PERIODS - 1 : PERIODS - 1);

  // trim code register
  localparam logic [TRIM_BITS-1:0] DEFAULT_CODE = TRIM_BITS'(TRIM_DEFAULT);

  logic                 decided, store;
  logic [TRIM_BITS-1:0] stored;

  assign decided = state == MEASURE && tune_mode && (last_edge || over_target);
  assign store   = decided && trial_bit == '0;
  assign stored  = stored_flips ^ DEFAULT_CODE;
  assign trim    = tune_mode && test ? trial : stored;

  // the register holds the bits in which the code differs from the default, so
  // that it resets to zero, because Verilator in d_cosim starts every register
  // at zero with por_n already low and never sees a reset edge. por_n needs no
  // synchroniser, because outside the cycle that ends a search the register's
  // input equals its output.
  always_ff @(posedge gated_clk or negedge por_n) begin
    if (!por_n)     stored_flips <= '0;
    else if (store) stored_flips <= kept_trial ^ DEFAULT_CODE;
  end

  // amplitude trials
  logic       observing, trial_end, keep;
  logic [4:0] kept_next;
  logic [5:0] amplitude;

  assign observing = delay >= OBSERVE_FIRST;
  assign trial_end = delay == OBSERVE_LAST;
  assign keep      = seen || (pol ? !cmp_level : cmp_level);
  assign kept_next = keep ? code : kept;
  assign amplitude = sel ? amp2 : amp1;

  // section end
  logic finish, success;

  always_comb begin
    finish  = 1'b0;
    success = 1'b0;
    case (state)
      // a run qualified before the time-out may wait past it for its rising
      // edge, but fails as soon as a long gap breaks the run
      LISTEN:  finish = timed_out && !qualified;
      MEASURE: begin
        finish  = !tune_mode && (overflow || (last_edge && !fine_mode));
        success = !overflow && last_edge;
      end
      ROUTE_SYNC, ROUTE_MEASURE: finish = route_overflow;
      TRIAL: begin
        finish  = trial_end && pol && trial_bit == 3'd0;
        success = 1'b1;
      end
      default: ;
    endcase
  end

  // ratio products, one bit a cycle
  // each check scales a 32-period count by an 11-bit window edge and compares
  // the result with the other count times 1024
  logic [RATIO_BITS-1:0]   ratio;
  logic [COUNT_BITS-1:0]   scaled, other;
  logic [PRODUCT_BITS-1:0] shifted;
  logic                    low_edge, product_ok;

  always_comb begin
    case (check)
      3'd0:    begin ratio = RATIO_BITS'(ROUTE_RATIO_LOW);  scaled = cycles1; other = rcount1; end
      3'd1:    begin ratio = RATIO_BITS'(ROUTE_RATIO_HIGH); scaled = cycles1; other = rcount1; end
      3'd2:    begin ratio = RATIO_BITS'(ROUTE_RATIO_LOW);  scaled = cycles2; other = rcount2; end
      3'd3:    begin ratio = RATIO_BITS'(ROUTE_RATIO_HIGH); scaled = cycles2; other = rcount2; end
      3'd4:    begin ratio = RATIO_BITS'(FINE_RATIO_LOW);   scaled = cycles1; other = cycles2; end
      default: begin ratio = RATIO_BITS'(FINE_RATIO_HIGH);  scaled = cycles1; other = cycles2; end
    endcase
  end

  assign low_edge   = !check[0];
  assign shifted    = PRODUCT_BITS'({other, 10'b0});
  assign product_ok = low_edge ? shifted >= product : shifted <= product;

  // verdicts
  logic [COUNT_BITS-1:0] larger, smaller;
  logic [15:0]           spread;
  logic                  window1, window2, ratio_ok;
  logic                  fine_window1, fine_window2, amp_ok1, amp_ok2, amp_close, fine_both;
  logic [6:0]            amp_gap;

  assign larger   = cycles1 > cycles2 ? cycles1 : cycles2;
  assign smaller  = cycles1 > cycles2 ? cycles2 : cycles1;
  assign spread   = 16'(larger - smaller) * 16'(RATIO_DIV);
  assign window1  = cycles1 >= COUNT_LOW && cycles1 <= COUNT_HIGH;
  assign window2  = cycles2 >= COUNT_LOW && cycles2 <= COUNT_HIGH;
  assign ratio_ok = valid1 && valid2 && spread <= 16'(larger);

  assign fine_window1 = cycles1 >= FINE_LOW && cycles1 <= FINE_HIGH;
  assign fine_window2 = cycles2 >= FINE_LOW && cycles2 <= FINE_HIGH;
  assign amp_ok1      = 7'(amp1) >= AMP_LOW && 7'(amp1) <= AMP_HIGH;
  assign amp_ok2      = 7'(amp2) >= AMP_LOW && 7'(amp2) <= AMP_HIGH;
  assign amp_gap      = amp1 > amp2 ? 7'(amp1) - 7'(amp2) : 7'(amp2) - 7'(amp1);
  assign amp_close    = amp_gap <= AMP_SPREAD;
  assign fine_both    = valid1 && valid2 && !ratio_bad && amp_close;

  // results, the short counts in the specification's mode and the long ones in fine mode
  assign count1  = fine_mode || tune_mode ? '0 : cycles1[7:0];
  assign count2  = fine_mode || tune_mode ? '0 : cycles2[7:0];
  assign fcount1 = tune_mode ? scaled_count : fine_mode ? cycles1 : '0;
  assign fcount2 = fine_mode ? cycles2 : '0;

  // sequence
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      state      <= IDLE;
      test       <= 1'b0;
      sel        <= 1'b0;
      kick       <= 1'b0;
      route      <= 1'b0;
      pol        <= 1'b0;
      code       <= '0;
      done       <= 1'b0;
      pass1      <= 1'b0;
      pass2      <= 1'b0;
      cycles1    <= '0;
      cycles2    <= '0;
      rcount1    <= '0;
      rcount2    <= '0;
      amp1       <= '0;
      amp2       <= '0;
      fine_mode  <= 1'b0;
      tune_mode  <= 1'b0;
      tuned      <= 1'b0;
      trial      <= '0;
      valid1     <= 1'b0;
      valid2     <= 1'b0;
      timer      <= '0;
      delay      <= '0;
      gap        <= '0;
      toggles    <= '0;
      edges      <= '0;
      trial_bit  <= '0;
      kept       <= '0;
      seen       <= 1'b0;
      check      <= '0;
      step       <= '0;
      product    <= '0;
      route_bad1 <= 1'b0;
      route_bad2 <= 1'b0;
      ratio_bad  <= 1'b0;
    end else begin
      if ((state == SETTLE || state == PULSE || state == LISTEN) && !timed_out) timer <= timer + 1'b1;

      case (state)
        IDLE: begin
          if (start_rise) begin
            state     <= SETTLE;
            test      <= 1'b1;
            sel       <= 1'b0;
            cycles1   <= '0;
            rcount1   <= '0;
            rcount2   <= '0;
            amp1      <= '0;
            amp2      <= '0;
            fine_mode <= fine && !tune;
            tune_mode <= tune;
            trial     <= TRIM_BITS'(1) << (TRIM_BITS - 1);
            trial_bit <= 3'(TRIM_BITS - 1);
            valid1    <= 1'b0;
            valid2    <= 1'b0;
            timer     <= '0;
          end
        end

        SETTLE: begin
          if (timer == KICK_FIRST) begin
            state <= PULSE;
            kick  <= 1'b1;
          end
        end

        PULSE: begin
          if (timer == KICK_LAST) begin
            state   <= LISTEN;
            kick    <= 1'b0;
            gap     <= '0;
            toggles <= '0;
          end
        end

        LISTEN: begin
          toggles <= toggles_next;
          if (cmp_toggle) gap <= '0;
          else if (gap != GAP_END) gap <= gap + 1'b1;

          if (cmp_rise && qualified) begin
            state <= MEASURE;
            edges <= '0;
          end
        end

        MEASURE: begin
          if (cmp_rise) edges <= edges + 1'b1;
          if (sel) cycles2 <= count + 1'b1;
          else     cycles1 <= count + 1'b1;

          if (fine_mode && last_edge && !overflow) begin
            state <= ROUTE_WAIT;
            route <= 1'b1;
            delay <= '0;
          end

          // a count past the target drops the bit without waiting for the last edge
          if (decided) begin
            if (trial_bit != '0) begin
              state     <= SETTLE;
              trial     <= kept_trial | (bit_mask >> 1);
              trial_bit <= trial_bit - 1'b1;
              cycles1   <= '0;
              timer     <= '0;
            end else begin
              state  <= JUDGE;
              test   <= 1'b0;
              valid1 <= 1'b1;
            end
          end
        end

        ROUTE_WAIT: begin
          delay <= delay + 1'b1;
          if (delay == ROUTE_END) state <= ROUTE_SYNC;
        end

        // the wait for the first rising edge counts against the same limit
        ROUTE_SYNC: begin
          if (cmp_rise) begin
            state <= ROUTE_MEASURE;
            edges <= '0;
            if (sel) rcount2 <= '0;
            else     rcount1 <= '0;
          end else if (sel) begin
            rcount2 <= routed + 1'b1;
          end else begin
            rcount1 <= routed + 1'b1;
          end
        end

        ROUTE_MEASURE: begin
          if (cmp_rise) edges <= edges + 1'b1;
          if (sel) rcount2 <= routed + 1'b1;
          else     rcount1 <= routed + 1'b1;

          if (last_edge && !route_overflow) begin
            state <= UNROUTE_WAIT;
            route <= 1'b0;
            delay <= '0;
          end
        end

        UNROUTE_WAIT: begin
          delay <= delay + 1'b1;
          if (delay == ROUTE_END) begin
            state     <= TRIAL;
            pol       <= 1'b0;
            code      <= 5'b10000;
            trial_bit <= 3'd4;
            kept      <= '0;
            seen      <= 1'b0;
            delay     <= '0;
          end
        end

        // successive approximation, most significant bit first, for each polarity
        TRIAL: begin
          delay <= delay + 1'b1;
          if (observing) seen <= keep;

          if (trial_end) begin
            delay <= '0;
            seen  <= 1'b0;
            if (trial_bit != 3'd0) begin
              trial_bit <= trial_bit - 1'b1;
              kept      <= kept_next;
              code      <= kept_next | (5'b00001 << (trial_bit - 1'b1));
            end else if (!pol) begin
              if (sel) amp2 <= 6'(kept_next);
              else     amp1 <= 6'(kept_next);
              pol       <= 1'b1;
              code      <= 5'b10000;
              trial_bit <= 3'd4;
              kept      <= '0;
            end else begin
              if (sel) amp2 <= amplitude + 6'(kept_next);
              else     amp1 <= amplitude + 6'(kept_next);
            end
          end
        end

        PRODUCT: begin
          step <= step + 1'b1;
          if (step != 4'(RATIO_BITS)) begin
            product <= {product[PRODUCT_BITS-2:0], 1'b0}
                       + (ratio[4'(RATIO_BITS - 1) - step] ? PRODUCT_BITS'(scaled) : '0);
          end else begin
            if (!product_ok) begin
              if (check[2])          ratio_bad  <= 1'b1;
              else if (check[1])     route_bad2 <= 1'b1;
              else                   route_bad1 <= 1'b1;
            end
            step    <= '0;
            product <= '0;
            check   <= check + 1'b1;
            if (check == 3'd5) state <= JUDGE;
          end
        end

        JUDGE: begin
          state <= REPORT;
          done  <= 1'b1;
          if (tune_mode) begin
            tuned <= valid1;
          end else if (fine_mode) begin
            pass1 <= valid1 && fine_window1 && !route_bad1 && amp_ok1 && fine_both;
            pass2 <= valid2 && fine_window2 && !route_bad2 && amp_ok2 && fine_both;
          end else begin
            pass1 <= valid1 && window1 && ratio_ok;
            pass2 <= valid2 && window2 && ratio_ok;
          end
        end

        REPORT: begin
          if (!start_level) begin
            state <= IDLE;
            done  <= 1'b0;
            tuned <= 1'b0;
            pass1 <= 1'b0;
            pass2 <= 1'b0;
          end
        end

        default: state <= IDLE;
      endcase

      // next section
      if (finish) begin
        if (sel) valid2 <= success;
        else     valid1 <= success;
        route <= 1'b0;
        pol   <= 1'b0;
        code  <= '0;

        if (tune_mode) begin
          state <= JUDGE;
          test  <= 1'b0;
        end else if (!sel) begin
          state   <= SETTLE;
          sel     <= 1'b1;
          cycles2 <= '0;
          timer   <= '0;
        end else if (fine_mode) begin
          state      <= PRODUCT;
          test       <= 1'b0;
          sel        <= 1'b0;
          check      <= '0;
          step       <= '0;
          product    <= '0;
          route_bad1 <= 1'b0;
          route_bad2 <= 1'b0;
          ratio_bad  <= 1'b0;
        end else begin
          state <= JUDGE;
          test  <= 1'b0;
          sel   <= 1'b0;
        end
      end
    end
  end

endmodule

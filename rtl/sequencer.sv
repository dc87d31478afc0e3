module sequencer #(
  parameter int COUNT_MIN     = 75,
  parameter int COUNT_MAX     = 150,
  parameter int RATIO_DIV     = 16,
  parameter int WAIT_CYCLES   = 20,
  parameter int KICK_CYCLES   = 4,
  parameter int START_TIMEOUT = 100,
  parameter int HALF_MAX      = 16
) (
  input  logic       clk,
  input  logic       en,
  input  logic       start,
  input  logic       cmp,
  output logic       test,
  output logic       sel,
  output logic       kick,
  output logic       done,
  output logic       pass1,
  output logic       pass2,
  output logic [7:0] count1,
  output logic [7:0] count2
);

  localparam int TOGGLES     = 4;
  localparam int PERIODS     = 8;
  localparam int TIMER_BITS  = $clog2(START_TIMEOUT);
  localparam int GAP_BITS    = $clog2(HALF_MAX + 1);
  localparam int TOGGLE_BITS = $clog2(TOGGLES + 1);
  localparam int EDGE_BITS   = $clog2(PERIODS);

  localparam logic [TIMER_BITS-1:0] KICK_FIRST = TIMER_BITS'(WAIT_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] KICK_LAST  = TIMER_BITS'(WAIT_CYCLES + KICK_CYCLES - 1);
  localparam logic [TIMER_BITS-1:0] TIMER_END  = TIMER_BITS'(START_TIMEOUT - 1);
  localparam logic [GAP_BITS-1:0]   GAP_END    = GAP_BITS'(HALF_MAX);
  localparam logic [7:0]            COUNT_LOW  = 8'(COUNT_MIN);
  localparam logic [7:0]            COUNT_HIGH = 8'(COUNT_MAX);

  // parameter checks
  if (COUNT_MAX > 253) begin : g_count_headroom
    $error("COUNT_MAX must leave the 8-bit counters room to abort without wrapping");
  end
  if (WAIT_CYCLES + KICK_CYCLES >= START_TIMEOUT) begin : g_timeout_order
    $error("START_TIMEOUT must end after the kick");
  end

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    PULSE,
    LISTEN,
    MEASURE,
    JUDGE,
    REPORT
  } state_t;

  state_t                 state;
  logic                   gated_clk;
  logic [1:0]             reset_sync;
  logic                   rst_n;
  logic [2:0]             cmp_sync;
  logic [2:0]             start_sync;
  logic                   valid1;
  logic                   valid2;
  logic [TIMER_BITS-1:0]  timer;
  logic [GAP_BITS-1:0]    gap;
  logic [TOGGLE_BITS-1:0] toggles;
  logic [EDGE_BITS-1:0]   edges;

  // clock gate and reset
  clock_gate gate (
    .clk      (clk),
    .enable   (en),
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
      cmp_sync   <= '0;
      start_sync <= '0;
    end else begin
      cmp_sync   <= {cmp_sync[1:0], cmp};
      start_sync <= {start_sync[1:0], start};
    end
  end

  logic cmp_toggle, cmp_rise, start_level, start_rise;

  assign cmp_toggle  = cmp_sync[1] ^ cmp_sync[2];
  assign cmp_rise    = cmp_sync[1] & ~cmp_sync[2];
  assign start_level = start_sync[1];
  assign start_rise  = start_sync[1] & ~start_sync[2];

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

  // period count of the selected section
  logic [7:0] count;
  logic       overflow, last_edge;

  assign count     = sel ? count2 : count1;
  assign overflow  = count == COUNT_HIGH;
  assign last_edge = cmp_rise && edges == EDGE_BITS'(PERIODS - 1);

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
        finish  = overflow || last_edge;
        success = !overflow && last_edge;
      end
      default: ;
    endcase
  end

  // verdicts
  logic [7:0]  larger, smaller;
  logic [15:0] spread;
  logic        window1, window2, ratio_ok;

  assign larger   = count1 > count2 ? count1 : count2;
  assign smaller  = count1 > count2 ? count2 : count1;
  assign spread   = 16'(larger - smaller) * 16'(RATIO_DIV);
  assign window1  = count1 >= COUNT_LOW && count1 <= COUNT_HIGH;
  assign window2  = count2 >= COUNT_LOW && count2 <= COUNT_HIGH;
  assign ratio_ok = valid1 && valid2 && spread <= 16'(larger);

  // sequence
  always_ff @(posedge gated_clk or negedge rst_n) begin
    if (!rst_n) begin
      state   <= IDLE;
      test    <= 1'b0;
      sel     <= 1'b0;
      kick    <= 1'b0;
      done    <= 1'b0;
      pass1   <= 1'b0;
      pass2   <= 1'b0;
      count1  <= '0;
      count2  <= '0;
      valid1  <= 1'b0;
      valid2  <= 1'b0;
      timer   <= '0;
      gap     <= '0;
      toggles <= '0;
      edges   <= '0;
    end else begin
      if ((state == SETTLE || state == PULSE || state == LISTEN) && !timed_out) timer <= timer + 1'b1;

      case (state)
        IDLE: begin
          if (start_rise) begin
            state  <= SETTLE;
            test   <= 1'b1;
            sel    <= 1'b0;
            count1 <= '0;
            valid1 <= 1'b0;
            valid2 <= 1'b0;
            timer  <= '0;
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
          if (sel) count2 <= count + 1'b1;
          else     count1 <= count + 1'b1;
        end

        JUDGE: begin
          state <= REPORT;
          done  <= 1'b1;
          pass1 <= valid1 && window1 && ratio_ok;
          pass2 <= valid2 && window2 && ratio_ok;
        end

        REPORT: begin
          if (!start_level) begin
            state <= IDLE;
            done  <= 1'b0;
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

        if (!sel) begin
          state  <= SETTLE;
          sel    <= 1'b1;
          count2 <= '0;
          timer  <= '0;
        end else begin
          state <= JUDGE;
          test  <= 1'b0;
          sel   <= 1'b0;
        end
      end
    end
  end

endmodule

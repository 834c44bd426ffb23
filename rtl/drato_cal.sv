// DRATO calibration controller
`timescale 1ns / 1ps

// Counts DRATO's CLK against the tester's reference and searches FT for a target count.
// start, measure, ft_in and target come from the tester, synchronous to clk_ref.
module drato_cal #(
  parameter int PERIODS = 64,                  // CLK periods in one count window
  parameter int SETTLE_CYCLES = 2000,          // reference cycles from a code change to counting, at least 1
  // Time out CLK below 4 kHz at a 1 MHz reference: reference cycles to the opening edge or in a window.
  parameter int TIMEOUT_CYCLES = 250 * PERIODS
) (
  input  logic        clk_ref,     // tester reference clock, 1 MHz default
  input  logic        rst_n,       // asynchronous reset, active low; release synchronised to each clock
  input  logic        osc_clk,     // DRATO's CLK, asynchronous to clk_ref
  input  logic        start,       // rising edge: a search (measure = 0) or one measurement (measure = 1)
  input  logic        measure,
  input  logic [5:0]  ft_in,       // the code that measure mode applies
  input  logic [15:0] target,      // wanted count: reference periods in PERIODS periods of CLK
  output logic [5:0]  ft,          // FT code to the oscillator, 25 from reset
  output logic [15:0] count,       // last count; after a search, the final code's
  output logic        busy,
  output logic        done,        // held from the end of a run to the next start
  output logic        err_timeout, // a clock stopped during a run: no CLK edge, or no reference
  output logic        err_range    // the search ended at FT 0 still slow, or at FT 63 still fast
);

  localparam logic [5:0] FT_DEFAULT = 6'd25;  // the datasheet's default code
  localparam logic [5:0] FT_TOP = 6'd63;
  localparam int LIMIT = (TIMEOUT_CYCLES < 65535) ? TIMEOUT_CYCLES : 65535;
  localparam int SETTLE_WIDTH = (SETTLE_CYCLES > 2) ? $clog2(SETTLE_CYCLES) : 1;
  localparam int PERIOD_WIDTH = (PERIODS > 2) ? $clog2(PERIODS) : 1;
  // The reference answers the watchdog's request within 3 CLK cycles while it runs.
  localparam int WATCHDOG_CYCLES = 8;

  typedef enum logic [2:0] {IDLE, SETTLE, OPEN, COUNT, NEXT, DRAIN} state_t;
  typedef enum logic [1:0] {SINGLE, SEARCH, NEAREST} phase_t;

  // crossing signals
  logic request;   // watchdog request, osc_clk domain
  logic ref_lost;  // osc_clk domain
  logic answer;    // clk_ref domain

  // ---- clk_ref domain ----

  // synchronise reset release
  logic [1:0] ref_reset;
  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) ref_reset <= 2'b00;
    else        ref_reset <= {ref_reset[0], 1'b1};
  logic ref_rst_n;
  assign ref_rst_n = ref_reset[1];

  // synchronise CLK, then detect its rising edge
  logic [2:0] osc_sync;
  logic [1:0] request_sync;  // watchdog request; its second flop is the answer
  logic [1:0] lost_sync;
  logic       start_q;
  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      osc_sync     <= 3'b000;
      request_sync <= 2'b00;
      lost_sync    <= 2'b00;
      start_q      <= 1'b0;
    end else begin
      osc_sync     <= {osc_sync[1:0], osc_clk};
      request_sync <= {request_sync[0], request};
      lost_sync    <= {lost_sync[0], ref_lost};
      start_q      <= start;
    end

  logic osc_rise, start_rise, ref_lost_seen;
  assign osc_rise      = osc_sync[1] & ~osc_sync[2];
  assign start_rise    = start & ~start_q;
  assign ref_lost_seen = lost_sync[1];
  assign answer        = request_sync[1];

  state_t                  state;
  phase_t                  phase;
  logic [5:0]              trial_bit;   // SAR bit on trial, one-hot
  logic [15:0]             target_q;
  logic [SETTLE_WIDTH-1:0] settle_count;
  logic [15:0]             cycles;      // reference cycles since the window opened
  logic [PERIOD_WIDTH-1:0] periods;     // CLK edges in the window so far
  logic [15:0]             measured;
  logic [15:0]             saved;       // the other code's count in the nearest-code comparison
  logic                    saved_low;   // saved is the count of the lower code of the pair
  logic                    timeout_ref;

  // compare the pair of codes either side of the target
  logic [5:0]  code_low;
  logic [15:0] count_low, count_high, distance_low, distance_high;
  logic        keep_bit, high_nearer;
  assign keep_bit      = measured <= target_q;
  assign code_low      = saved_low ? ft - 6'd1 : ft;
  assign count_low     = saved_low ? saved : measured;
  assign count_high    = saved_low ? measured : saved;
  assign distance_low  = (count_low > target_q) ? count_low - target_q : target_q - count_low;
  assign distance_high = (count_high > target_q) ? count_high - target_q : target_q - count_high;
  assign high_nearer   = distance_high < distance_low;

  always_ff @(posedge clk_ref or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state        <= IDLE;
      phase        <= SINGLE;
      trial_bit    <= 6'b000000;
      target_q     <= 16'd0;
      settle_count <= '0;
      cycles       <= 16'd0;
      periods      <= '0;
      measured     <= 16'd0;
      saved        <= 16'd0;
      saved_low    <= 1'b0;
      timeout_ref  <= 1'b0;
      ft           <= FT_DEFAULT;
      count        <= 16'd0;
      busy         <= 1'b0;
      done         <= 1'b0;
      err_range    <= 1'b0;
    end else if (busy && ref_lost_seen && state != DRAIN) begin
      // abort: the reference stopped during the run
      timeout_ref <= 1'b1;
      cycles      <= 16'd0;
      state       <= DRAIN;
    end else begin
      case (state)
        // start a search or one measurement
        IDLE:
          if (start_rise) begin
            busy         <= 1'b1;
            done         <= 1'b0;
            timeout_ref  <= 1'b0;
            err_range    <= 1'b0;
            target_q     <= target;
            settle_count <= '0;
            state        <= SETTLE;
            if (measure) begin
              phase <= SINGLE;
              ft    <= ft_in;
            end else begin
              phase     <= SEARCH;
              ft        <= 6'b100000;
              trial_bit <= 6'b100000;
            end
          end

        // wait for the oscillator to settle
        // Every measurement settles first, after reset or a code change alike, and after a change
        // of TC or temperature that the controller cannot see.
        SETTLE:
          if (settle_count == SETTLE_WIDTH'(SETTLE_CYCLES - 1)) begin
            cycles <= 16'd0;
            state  <= OPEN;
          end else begin
            settle_count <= settle_count + 1'b1;
          end

        // open the window on the first edge after settling
        OPEN:
          if (osc_rise) begin
            cycles  <= 16'd0;
            periods <= '0;
            state   <= COUNT;
          end else if (cycles == 16'(LIMIT - 1)) begin
            timeout_ref <= 1'b1;
            count       <= 16'(LIMIT);
            busy        <= 1'b0;
            done        <= 1'b1;
            state       <= IDLE;
          end else begin
            cycles <= cycles + 16'd1;
          end

        // count reference cycles over PERIODS periods of CLK
        COUNT:
          if (cycles == 16'(LIMIT - 1)) begin
            timeout_ref <= 1'b1;
            count       <= 16'(LIMIT);
            busy        <= 1'b0;
            done        <= 1'b1;
            state       <= IDLE;
          end else begin
            cycles <= cycles + 16'd1;
            if (osc_rise) begin
              if (periods == PERIOD_WIDTH'(PERIODS - 1)) begin
                measured <= cycles + 16'd1;
                count    <= cycles + 16'd1;
                state    <= NEXT;
              end else begin
                periods <= periods + 1'b1;
              end
            end
          end

        // act on the count
        NEXT: begin
          settle_count <= '0;
          case (phase)
            SINGLE: begin
              busy  <= 1'b0;
              done  <= 1'b1;
              state <= IDLE;
            end

            // keep the bit if CLK is fast (count at or below target), then try the next
            SEARCH:
              if (!trial_bit[0]) begin
                ft        <= (keep_bit ? ft : ft & ~trial_bit) | (trial_bit >> 1);
                trial_bit <= trial_bit >> 1;
                state     <= SETTLE;
              end else if (keep_bit && ft == FT_TOP) begin
                // stop: still fast at FT 63
                err_range <= 1'b1;
                busy      <= 1'b0;
                done      <= 1'b1;
                state     <= IDLE;
              end else begin
                // measure the SAR code's neighbour across the target
                saved     <= measured;
                saved_low <= keep_bit;
                ft        <= keep_bit ? ft + 6'd1 : ft - 6'd1;
                phase     <= NEAREST;
                state     <= SETTLE;
              end

            // keep the code whose count is nearer the target
            NEAREST: begin
              busy  <= 1'b0;
              done  <= 1'b1;
              state <= IDLE;
              if (!saved_low && ft == 6'd0 && !keep_bit) begin
                // stop: still slow at FT 0
                err_range <= 1'b1;
              end else if (high_nearer) begin
                ft    <= code_low + 6'd1;
                count <= count_high;
              end else begin
                ft    <= code_low;
                count <= count_low;
              end
            end

            default: begin
              busy  <= 1'b0;
              done  <= 1'b1;
              state <= IDLE;
            end
          endcase
        end

        // end the aborted run once the watchdog sees the reference again
        DRAIN:
          if (!ref_lost_seen || cycles == 16'(LIMIT - 1)) begin
            busy  <= 1'b0;
            done  <= 1'b1;
            state <= IDLE;
          end else begin
            cycles <= cycles + 16'd1;
          end

        default: state <= IDLE;
      endcase
    end

  // ---- osc_clk domain: reference watchdog ----
  // A stopped clk_ref cannot see itself stop, so CLK times a request and answer handshake with
  // the reference, a two-flop synchroniser each way; a request left unanswered for
  // WATCHDOG_CYCLES CLK cycles during a run sets ref_lost, and the answer clears it.

  // synchronise reset release
  logic [1:0] osc_reset;
  always_ff @(posedge osc_clk or negedge rst_n)
    if (!rst_n) osc_reset <= 2'b00;
    else        osc_reset <= {osc_reset[0], 1'b1};
  logic osc_rst_n;
  assign osc_rst_n = osc_reset[1];

  logic [1:0] busy_sync;
  logic [1:0] answer_sync;
  logic [3:0] waited;
  always_ff @(posedge osc_clk or negedge osc_rst_n)
    if (!osc_rst_n) begin
      busy_sync   <= 2'b00;
      answer_sync <= 2'b00;
      request     <= 1'b0;
      waited      <= 4'd0;
      ref_lost    <= 1'b0;
    end else begin
      busy_sync   <= {busy_sync[0], busy};
      answer_sync <= {answer_sync[0], answer};
      if (answer_sync[1] == request) begin
        // answered: send the next request
        request  <= ~request;
        waited   <= 4'd0;
        ref_lost <= 1'b0;
      end else if (waited == 4'(WATCHDOG_CYCLES)) begin
        ref_lost <= busy_sync[1];
      end else begin
        waited <= waited + 4'd1;
      end
    end

  // Show the watchdog's flag at once, since a stopped reference cannot clock its own; busy, frozen
  // high by the stop, gates it.
  assign err_timeout = timeout_ref | (ref_lost & busy);

endmodule

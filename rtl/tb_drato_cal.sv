// DRATO calibration controller bench
`timescale 1ns / 1ps

// drato_cal around the real-number model at 27 C, 1.8 V, RANGE 0, TC 16, from a 1 MHz reference.
// Every failed check prints a line starting FAIL; the last line is `failures = N`.
// Run: vvp tb_drato_cal.vvp +drato_params=FILE
module tb_drato_cal;
  localparam int PERIODS = 64;
  localparam int SETTLE = 2000;   // five of the model's 0.4 ms time constants
  // Shorten the time-out: the slowest code at tt counts 2910.
  localparam int TIMEOUT = 5000;
  localparam real T_REF = 1000.0;
  localparam int RING = 1024;
  localparam real SEARCH_NS = 7.0 * (SETTLE + TIMEOUT) * T_REF;
  localparam real MEASURE_NS = 1.0 * (SETTLE + TIMEOUT) * T_REF;

  // tester side
  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        measure = 1'b0;
  logic [5:0]  ft_in = 6'd0;
  logic [15:0] target = 16'd0;
  logic        ref_run = 1'b1;

  // oscillator side
  logic        range_sel = 1'b0;
  logic [4:0]  tc = 5'd16;
  real         vdd = 0.0;
  real         temp = 27.0;
  logic        osc_run = 1'b1;   // 0 stops CLK at the controller's pin
  logic        use_known = 1'b0; // 1 feeds a clock of known period in place of the model's
  logic        known_clk = 1'b0;
  real         known_half = 15625.0;
  wire         model_clk, osc_clk;

  wire [5:0]   ft;
  wire [15:0]  count;
  wire         busy, done, err_timeout, err_range;

  int          failures = 0;

  drato_cal #(.PERIODS(PERIODS), .SETTLE_CYCLES(SETTLE), .TIMEOUT_CYCLES(TIMEOUT)) dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .osc_clk(osc_clk), .start(start), .measure(measure),
    .ft_in(ft_in), .target(target), .ft(ft), .count(count), .busy(busy), .done(done),
    .err_timeout(err_timeout), .err_range(err_range));

  drato_model oscillator (.RANGE(range_sel), .TC(tc), .FT(ft), .VDD(vdd), .TEMP(temp), .CLK(model_clk));

  assign osc_clk = use_known ? known_clk : (model_clk & osc_run);

  // generate clocks
  always #(T_REF / 2.0) if (ref_run) clk_ref = ~clk_ref;
  // Offset the known clock so that its edges never meet the reference's.
  initial begin
    #137;
    forever #(known_half) known_clk = ~known_clk;
  end

  // ---- checks ----

  task automatic fail(input string what);
    failures++;
    $display("FAIL %0.3f ms: %s", $realtime * 1e-6, what);
  endtask

  task automatic expect_that(input bit ok, input string what);
    if (!ok) fail(what);
  endtask

  // ---- window monitor ----
  // The bench times CLK's edges itself. At the end of each measurement (the next code, or done) it
  // finds the window's closing edge (the last before the end) and its opening edge PERIODS earlier,
  // and checks: the opening edge came SETTLE reference cycles or more after the code change, the
  // edge before it did not, and the count is the window's length in reference periods.

  real edge_time [RING];
  int  edge_count = 0;
  always @(posedge osc_clk) begin
    edge_time[edge_count % RING] = $realtime;
    edge_count++;
  end

  bit   monitor_on = 1'b1;
  bit   run_single = 1'b0;      // the run is one measurement, so count is its window's
  int   windows_checked = 0;
  real  t_mark = 0.0;           // last code change or start
  real  last_open = 0.0;        // opening edge of the last window checked
  logic [5:0] previous_ft = 6'd0;
  logic previous_busy = 1'b0, previous_done = 1'b0;

  task automatic check_window(input real t_from, input real t_end, input bit count_is_window);
    int close_index, open_index;
    real e_close, e_open, e_before, length;
    close_index = edge_count - 1;
    while (close_index >= 0 && edge_time[close_index % RING] >= t_end) close_index--;
    open_index = close_index - PERIODS;
    if (open_index < 1 || edge_count - open_index >= RING) begin
      fail($sformatf("window ending at %0.3f ms: its edges are not in the log", t_end * 1e-6));
      return;
    end
    e_close = edge_time[close_index % RING];
    e_open = edge_time[open_index % RING];
    e_before = edge_time[(open_index - 1) % RING];
    last_open = e_open;
    windows_checked++;
    expect_that(e_open >= t_from + (SETTLE - 3) * T_REF,
                $sformatf("window opened %0.1f us after the code change, before the settle interval", (e_open - t_from) * 1e-3));
    expect_that(e_before < t_from + SETTLE * T_REF,
                $sformatf("window opened on a later edge than the first after settling (edge before it at %0.1f us)", (e_before - t_from) * 1e-3));
    length = (e_close - e_open) / T_REF;
    if (count_is_window)
      expect_that(count >= length - 1.0 && count <= length + 1.0,
                  $sformatf("count %0d for a window of %0.2f reference periods", count, length));
  endtask

  // Sample the outputs 1 ns after each reference edge.
  always @(posedge clk_ref) begin
    #1;
    if (monitor_on) begin
      if (busy && !previous_busy) t_mark = $realtime - 1.0;
      else if (busy && ft != previous_ft) begin
        check_window(t_mark, $realtime, 1'b1);
        t_mark = $realtime - 1.0;
      end
      if (done && !previous_done && !err_timeout) check_window(t_mark, $realtime, run_single);
    end
    previous_ft = ft;
    previous_busy = busy;
    previous_done = done;
  end

  // ---- tester tasks ----

  // start a search (single = 0) or one measurement at code, and check the flags clear
  task automatic begin_run(input bit single, input logic [5:0] code, input logic [15:0] wanted, input string what);
    @(negedge clk_ref);
    measure = single;
    ft_in = code;
    target = wanted;
    start = 1'b1;
    run_single = single;
    @(negedge clk_ref);
    start = 1'b0;
    expect_that(busy === 1'b1 && done === 1'b0 && err_timeout === 1'b0 && err_range === 1'b0,
                $sformatf("%s: start left busy %b done %b err_timeout %b err_range %b", what, busy, done, err_timeout, err_range));
  endtask

  // wait for done, at most limit_ns
  task automatic wait_done(input real limit_ns, input string what);
    real t0;
    t0 = $realtime;
    while (done !== 1'b1 && $realtime - t0 < limit_ns) #(T_REF);
    if (done !== 1'b1) fail($sformatf("%s: no done within %0.1f ms", what, limit_ns * 1e-6));
    else expect_that(busy === 1'b0, $sformatf("%s: busy with done", what));
  endtask

  // one measurement at code; the model's settled count at that code
  task automatic measure_code(input logic [5:0] code, input string what, output int got, output real expected);
    begin_run(1'b1, code, 16'd0, what);
    wait_done(MEASURE_NS, what);
    expect_that(ft === code, $sformatf("%s: measure mode applied FT %0d, not ft_in %0d", what, ft, code));
    expect_that(err_timeout === 1'b0 && err_range === 1'b0, $sformatf("%s: error flags raised", what));
    got = count;
    expected = PERIODS * 1.0e9 / (oscillator.f_target * T_REF);
  endtask

  // search for wanted; the final code
  task automatic search(input logic [15:0] wanted, input string what, output logic [5:0] code);
    begin_run(1'b0, 6'd0, wanted, what);
    wait_done(SEARCH_NS, what);
    code = ft;
  endtask

  // ---- cases ----

  int         got, windows_before;
  real        expected, t_release, t_stop, t_done;
  logic [5:0] code, code_2000;

  // search for wanted, then check the code against the model's count at every code within two of it
  task automatic nearest_case(input logic [15:0] wanted, input int steps);
    int counts [5];
    real model [5];
    real best;
    int first, last, k, reported;
    string what;
    what = $sformatf("search for %0d, RANGE %0d", wanted, range_sel);
    windows_before = windows_checked;
    search(wanted, what, code);
    expect_that(err_timeout === 1'b0 && err_range === 1'b0, $sformatf("%s: error flags raised", what));
    expect_that(windows_checked - windows_before == steps,
                $sformatf("%s: %0d measurements checked, not %0d", what, windows_checked - windows_before, steps));
    reported = count;
    first = (code < 2) ? 0 : code - 2;
    last = (code > 61) ? 63 : code + 2;
    for (k = first; k <= last; k++)
    begin
      measure_code(k[5:0], $sformatf("%s, code %0d", what, k), got, expected);
      counts[k - first] = got;
      model[k - first] = expected;
    end
    best = 1.0e9;
    for (k = first; k <= last; k++)
      if ((model[k - first] - wanted) ** 2 < best) best = (model[k - first] - wanted) ** 2;
    $display("%s: FT %0d, count %0d; measured counts at FT %0d to %0d: %0d %0d %0d %0d %0d", what, code, reported,
             first, last, counts[0], counts[1], counts[2], counts[3], counts[4]);
    expect_that($sqrt((model[code - first] - wanted) ** 2) <= $sqrt(best) + 1.0,
                $sformatf("%s: FT %0d is %0.1f counts from the target, the nearest code %0.1f", what, code,
                          model[code - first] - wanted, $sqrt(best)));
    expect_that(reported >= model[code - first] - 3.0 && reported <= model[code - first] + 3.0,
                $sformatf("%s: reported count %0d, the model's %0.1f", what, reported, model[code - first]));
  endtask

  initial begin
    // ---- power up; settle interval after reset ----
    #10 vdd = 1.8;
    #20000;
    measure = 1'b1;
    ft_in = 6'd25;
    run_single = 1'b1;
    start = 1'b1;
    #10300 rst_n = 1'b1;
    t_release = $realtime;
    @(posedge busy);
    @(negedge clk_ref) start = 1'b0;
    wait_done(MEASURE_NS, "measurement from reset");
    expect_that(windows_checked == 1, "measurement from reset: window not checked");
    expect_that(last_open >= t_release + (SETTLE - 3) * T_REF,
                $sformatf("measurement from reset: window opened %0.1f us after reset", (last_open - t_release) * 1e-3));
    $display("measurement from reset: count %0d, window opened %0.1f us after reset", count, (last_open - t_release) * 1e-3);

    // ---- first edge discarded: clocks of known period ----
    use_known = 1'b1;
    known_half = 15625.0;
    measure_code(6'd25, "known 32 kHz clock", got, expected);
    expect_that(got >= 1999 && got <= 2001, $sformatf("known 32 kHz clock: count %0d, not 2000", got));
    known_half = 20000.0;
    measure_code(6'd25, "known 25 kHz clock", got, expected);
    expect_that(got >= 2559 && got <= 2561, $sformatf("known 25 kHz clock: count %0d, not 2560", got));
    known_half = 3906.25;
    measure_code(6'd25, "known 128 kHz clock", got, expected);
    expect_that(got >= 499 && got <= 501, $sformatf("known 128 kHz clock: count %0d, not 500", got));
    use_known = 1'b0;
    $display("known clocks: counts checked against 2000, 2560 and 500");

    // ---- measure mode returns the count at ft_in ----
    measure_code(6'd40, "measure at FT 40", got, expected);
    expect_that(got >= expected - 3.0 && got <= expected + 3.0,
                $sformatf("measure at FT 40: count %0d, the model's %0.1f", got, expected));
    #(8.0e6);
    measure_code(6'd40, "measure at FT 40 again", got, expected);
    expect_that(got >= expected - 1.0 && got <= expected + 1.0,
                $sformatf("measure at FT 40, settled: count %0d, the model's %0.1f", got, expected));
    $display("measure at FT 40: count %0d, the model's %0.2f", got, expected);
    measure_code(6'd10, "measure at FT 10", got, expected);
    expect_that(got >= expected - 3.0 && got <= expected + 3.0,
                $sformatf("measure at FT 10: count %0d, the model's %0.1f", got, expected));

    // ---- the search ends at the nearest code; settle after each code change ----
    // The four targets end the SAR on an odd and an even code at tt, each nearer either code of the pair.
    nearest_case(16'd2000, 7);
    code_2000 = code;
    nearest_case(16'd2010, 7);
    nearest_case(16'd2030, 7);
    nearest_case(16'd2040, 7);
    range_sel = 1'b1;
    #(4.0e6);
    nearest_case(16'd500, 7);
    range_sel = 1'b0;
    #(4.0e6);

    // ---- unreachable targets; restart clears the flags ----
    search(16'd200, "search for 200", code);
    expect_that(err_range === 1'b1 && err_timeout === 1'b0 && code == 6'd0,
                $sformatf("search for 200: err_range %b err_timeout %b FT %0d, not 1 0 0", err_range, err_timeout, code));
    search(16'd60000, "search for 60000", code);
    expect_that(err_range === 1'b1 && err_timeout === 1'b0 && code == 6'd63,
                $sformatf("search for 60000: err_range %b err_timeout %b FT %0d, not 1 0 63", err_range, err_timeout, code));
    search(16'd2000, "search after err_range", code);
    expect_that(err_range === 1'b0 && err_timeout === 1'b0 && code == code_2000,
                $sformatf("search after err_range: err_range %b err_timeout %b FT %0d, not 0 0 %0d", err_range, err_timeout, code, code_2000));
    $display("unreachable targets: err_range at FT 0 and 63; the restart ends at FT %0d", code);

    // ---- CLK stopped ----
    monitor_on = 1'b0;
    begin_run(1'b0, 6'd0, 16'd2000, "search with CLK stopped");
    #((SETTLE + 1000) * T_REF);
    code = ft;
    osc_run = 1'b0;
    t_stop = $realtime;
    wait_done(SEARCH_NS, "search with CLK stopped");
    t_done = $realtime;
    expect_that(err_timeout === 1'b1 && err_range === 1'b0,
                $sformatf("search with CLK stopped: err_timeout %b err_range %b, not 1 0", err_timeout, err_range));
    expect_that(t_done - t_stop <= (TIMEOUT + 10) * T_REF,
                $sformatf("search with CLK stopped: done %0.2f ms after the stop", (t_done - t_stop) * 1e-6));
    expect_that(ft === code, $sformatf("search with CLK stopped: FT moved from %0d to %0d", code, ft));
    expect_that(count == TIMEOUT, $sformatf("search with CLK stopped: count %0d, not the time-out %0d", count, TIMEOUT));
    #(1.0e6);
    expect_that(done === 1'b1 && busy === 1'b0 && ft === code, "search with CLK stopped: the search went on after its time-out");
    begin_run(1'b1, 6'd25, 16'd0, "measure with CLK stopped");
    wait_done(MEASURE_NS, "measure with CLK stopped");
    expect_that(err_timeout === 1'b1, "measure with CLK stopped before the window: no err_timeout");
    osc_run = 1'b1;
    measure_code(6'd25, "measure after err_timeout", got, expected);
    expect_that(got >= expected - 3.0 && got <= expected + 3.0,
                $sformatf("measure after err_timeout: count %0d, the model's %0.1f", got, expected));
    $display("CLK stopped: err_timeout %0.2f ms after the stop; the restart counts %0d", (t_done - t_stop) * 1e-6, got);

    // ---- reference stopped ----
    @(negedge clk_ref) ref_run = 1'b0;
    #(1.0e6);
    expect_that(err_timeout === 1'b0, "reference stopped while idle: err_timeout raised");
    ref_run = 1'b1;
    begin_run(1'b1, 6'd30, 16'd0, "measure with the reference stopped");
    #((SETTLE + 500) * T_REF);
    ref_run = 1'b0;
    t_stop = $realtime;
    #(1.0e6);
    expect_that(err_timeout === 1'b1, "reference stopped during a measurement: no err_timeout after 1 ms");
    ref_run = 1'b1;
    wait_done(MEASURE_NS, "measure with the reference stopped");
    expect_that(err_timeout === 1'b1 && err_range === 1'b0,
                $sformatf("reference stopped: after it resumed, err_timeout %b err_range %b, not 1 0", err_timeout, err_range));
    monitor_on = 1'b1;
    measure_code(6'd30, "measure after the reference stopped", got, expected);
    expect_that(got >= expected - 3.0 && got <= expected + 3.0,
                $sformatf("measure after the reference stopped: count %0d, the model's %0.1f", got, expected));
    $display("reference stopped: err_timeout raised while stopped and held after; the restart counts %0d", got);

    $display("windows checked: %0d", windows_checked);
    $display("failures = %0d", failures);
    $finish;
  end

  // stop a bench that hangs
  initial begin
    #(2.0e9);
    fail("the bench ran past 2 s");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

// DRATO production trim sequence
`timescale 1ns / 1ps

// drato_cal on the real-number model at one corner, low range, in the order FT, TC, FT:
//   1. reset, then one measurement at the start codes;
//   2. FT by the controller's search at the corner's temperature T;
//   3. TC from D(TC) = F(0 C) - F(70 C) in measure mode at that FT: D at probe codes 8 and 23, the code
//      where D crosses zero by linear interpolation (clamped to 0..31), then D there and at its
//      neighbour towards the crossing, keeping the smaller |D|;
//   4. FT again at T;
//   5. D at the chosen TC and its two neighbours at that FT; a code with a smaller |D| is taken, and FT
//      searched once more.
// Plusargs: +drato_params=FILE +temp=T +vdd=V +tc=N +ft=N (start codes) +target=N.
// Prints a line a step, then tc_final, ft_final, f_final_hz (the model's CLK at the final codes at T,
// timed over 64 periods after settling), err_range and err_timeout (1 if any run of the sequence
// raised the flag). A run that never ends is fatal.
module tb_drato_trim;
  localparam int PERIODS = 64;
  localparam real T_REF = 1000.0;
  localparam real F_REF = 1.0e6;
  localparam int PROBE_LOW = 8;
  localparam int PROBE_HIGH = 23;
  localparam real WAIT_TAUS = 5.0;    // after a change of temperature or TC
  localparam real FINAL_TAUS = 20.0;  // before timing the final frequency
  // Bound a run: seven measurements, each at most the settle interval and the time-out.
  localparam real RUN_NS = 7.0 * (2000 + 250 * PERIODS) * T_REF;

  logic        clk_ref = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        measure = 1'b0;
  logic [5:0]  ft_in = 6'd0;
  logic [15:0] target = 16'd2000;
  logic [4:0]  tc = 5'd16;
  real         vdd = 0.0;
  real         temp = 27.0;
  wire         osc_clk;
  wire [5:0]   ft;
  wire [15:0]  count;
  wire         busy, done, err_timeout, err_range;

  drato_cal #(.PERIODS(PERIODS)) dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .osc_clk(osc_clk), .start(start), .measure(measure),
    .ft_in(ft_in), .target(target), .ft(ft), .count(count), .busy(busy), .done(done),
    .err_timeout(err_timeout), .err_range(err_range));

  drato_model oscillator (.RANGE(1'b0), .TC(tc), .FT(ft), .VDD(vdd), .TEMP(temp), .CLK(osc_clk));

  always #(T_REF / 2.0) clk_ref = ~clk_ref;

  real  temp_trim, vdd_trim;
  int   tc_start, ft_start, target_count, value;
  bit   any_range = 1'b0, any_timeout = 1'b0;

  // D at each TC code for the FT in d_ft
  real        d_hz [32];
  bit         d_known [32];
  logic [5:0] d_ft;

  function automatic real frequency(input int counted);
    return PERIODS * F_REF / counted;
  endfunction

  function automatic real magnitude(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // start a run and wait for its end
  task automatic run(input bit single, input logic [5:0] code, input string what);
    real t0;
    @(negedge clk_ref);
    measure = single;
    ft_in = code;
    start = 1'b1;
    @(negedge clk_ref);
    start = 1'b0;
    if (busy !== 1'b1) $fatal(1, "tb_drato_trim: the controller did not start %s", what);
    t0 = $realtime;
    while (done !== 1'b1 && $realtime - t0 < RUN_NS) #(T_REF);
    if (done !== 1'b1) $fatal(1, "tb_drato_trim: %s did not end within %0.1f ms", what, RUN_NS * 1e-6);
    any_range |= err_range;
    any_timeout |= err_timeout;
  endtask

  // wait a few of the model's time constants
  task automatic wait_taus(input real taus);
    #(taus * oscillator.tau_s * 1.0e9);
  endtask

  // search FT at the trim temperature
  task automatic search_ft();
    temp = temp_trim;
    wait_taus(WAIT_TAUS);
    run(1'b0, 6'd0, "the FT search");
    $display("FT search at %0g C: TC %0d, FT %0d, count %0d, F %0.1f Hz, err_range %0d, err_timeout %0d",
             temp_trim, tc, ft, count, frequency(count), err_range, err_timeout);
  endtask

  // D = F(0 C) - F(70 C) at TC code, in measure mode at the FT now applied
  task automatic drift_at(input int code, output real d);
    int count_cold, count_hot;
    if (d_ft !== ft) begin
      foreach (d_known[k]) d_known[k] = 1'b0;
      d_ft = ft;
    end
    if (d_known[code]) begin
      d = d_hz[code];
      return;
    end
    tc = code[4:0];
    temp = 0.0;
    wait_taus(WAIT_TAUS);
    run(1'b1, d_ft, "a measurement at 0 C");
    count_cold = count;
    temp = 70.0;
    wait_taus(WAIT_TAUS);
    run(1'b1, d_ft, "a measurement at 70 C");
    count_hot = count;
    d = frequency(count_cold) - frequency(count_hot);
    d_hz[code] = d;
    d_known[code] = 1'b1;
    $display("D at TC %0d, FT %0d: count %0d at 0 C, %0d at 70 C, D %0.1f Hz", code, d_ft, count_cold, count_hot, d);
  endtask

  real  d_low, d_high, d_code, d_next, crossing, d_best, d_try, t_first, t_last;
  int   code, next, best, k;

  initial begin
    // read the corner and the start codes
    temp_trim = 27.0;
    vdd_trim = 1.8;
    tc_start = 16;
    ft_start = 25;
    target_count = 2000;
    void'($value$plusargs("temp=%f", temp_trim));
    void'($value$plusargs("vdd=%f", vdd_trim));
    if ($value$plusargs("tc=%d", value)) tc_start = value;
    if ($value$plusargs("ft=%d", value)) ft_start = value;
    if ($value$plusargs("target=%d", value)) target_count = value;
    if (tc_start < 0 || tc_start > 31 || ft_start < 0 || ft_start > 63 || target_count < 1 || target_count > 65535)
      $fatal(1, "tb_drato_trim: start codes or target out of range");
    target = target_count[15:0];
    tc = tc_start[4:0];
    temp = temp_trim;
    d_ft = 6'd0;
    foreach (d_known[k]) d_known[k] = 1'b0;

    // 1. power up, reset, one measurement at the start codes
    #10 vdd = vdd_trim;
    #10000 rst_n = 1'b1;
    repeat (4) @(posedge clk_ref);
    run(1'b1, ft_start[5:0], "the measurement at the start codes");
    $display("start at %0g C, %0g V: TC %0d, FT %0d, count %0d, F %0.1f Hz", temp_trim, vdd_trim, tc, ft, count,
             frequency(count));

    // 2. FT at T
    search_ft();

    // 3. TC from the probes' zero crossing
    drift_at(PROBE_LOW, d_low);
    drift_at(PROBE_HIGH, d_high);
    if (d_high == d_low) crossing = 0.5 * (PROBE_LOW + PROBE_HIGH);
    else crossing = PROBE_LOW - d_low * (PROBE_HIGH - PROBE_LOW) / (d_high - d_low);
    if (crossing < 0.0) code = 0;
    else if (crossing > 31.0) code = 31;
    else code = $rtoi(crossing + 0.5);
    $display("TC crossing by interpolation: %0.2f, code %0d", crossing, code);
    drift_at(code, d_code);
    // Step towards the crossing: D falls as TC rises when d_high < d_low.
    next = ((d_code > 0.0) == (d_high < d_low)) ? code + 1 : code - 1;
    best = code;
    d_best = d_code;
    if (next >= 0 && next <= 31) begin
      drift_at(next, d_next);
      if (magnitude(d_next) < magnitude(d_code)) begin
        best = next;
        d_best = d_next;
      end
    end
    tc = best[4:0];
    $display("TC chosen: %0d, D %0.1f Hz", best, d_best);

    // 4. FT again at T
    search_ft();

    // 5. D at the chosen TC and its neighbours at this FT
    code = best;
    drift_at(code, d_best);
    for (k = code - 1; k <= code + 1; k += 2)
      if (k >= 0 && k <= 31) begin
        drift_at(k, d_try);
        if (magnitude(d_try) < magnitude(d_best)) begin
          best = k;
          d_best = d_try;
        end
      end
    tc = best[4:0];
    if (best == code) $display("TC check at FT %0d: TC %0d kept, D %0.1f Hz", ft, best, d_best);
    else begin
      $display("TC check at FT %0d: TC %0d in place of %0d, D %0.1f Hz", ft, best, code, d_best);
      search_ft();
    end

    // time the model's CLK at the final codes
    temp = temp_trim;
    wait_taus(FINAL_TAUS);
    @(posedge osc_clk) t_first = $realtime;
    repeat (PERIODS) @(posedge osc_clk);
    t_last = $realtime;
    $display("tc_final = %0d", tc);
    $display("ft_final = %0d", ft);
    $display("f_final_hz = %0.4f", PERIODS * 1.0e9 / (t_last - t_first));
    $display("err_range = %0d", any_range);
    $display("err_timeout = %0d", any_timeout);
    $finish;
  end
endmodule

// DRATO real-number model
`timescale 1ns / 1ps

module drato_model #(
  parameter string PARAMS = "drato_model.params"
) (
  input  logic       RANGE,
  input  logic [4:0] TC,
  input  logic [5:0] FT,
  input  real        VDD,
  input  real        TEMP,
  output logic       CLK
);

  localparam int NT = 3;      // temperatures of the block runs
  localparam int NV = 3;      // VRING points of the ring at each temperature and range
  localparam real VDD_ON = 1.5;

  // block parameters, read from PARAMS
  real temps [NT];
  real ring_v [2][NT][NV];
  real ring_i [2][NT][NV];
  real ring_c [2][NT][NV];
  real r25 [2][7];
  real r_tc1 [2][7];
  real r_tc2 [2][7];
  real vos_t [NT][32];
  real vos_high;
  real vos_line;
  real vdd_ref;
  real tau_s;

  // loop state
  real f_target = 0.0;
  real f_start = 0.0;
  real t_change = 0.0;
  real vring = 0.0;
  real vos = 0.0;
  real r_string = 0.0;
  real i_branch = 0.0;
  real ceq = 0.0;
  bit  loaded = 0;

  // Lagrange polynomial through (xs, ys) at x
  function automatic real lagrange3(input real x0, input real x1, input real x2,
                                    input real y0, input real y1, input real y2, input real x);
    return y0 * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
         + y1 * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
         + y2 * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
  endfunction

  // R(FT, RANGE, T): fixed part and the segments that FT puts in, each with its own tc1 and tc2
  function automatic real resistance(input bit rng, input logic [5:0] code, input real t);
    real r, dt;
    dt = t - 25.0;
    r = r25[rng][6] * (1.0 + r_tc1[rng][6] * dt + r_tc2[rng][6] * dt * dt);
    for (int k = 0; k < 6; k++)
      if (code[k]) r += r25[rng][k] * (1.0 + r_tc1[rng][k] * dt + r_tc2[rng][k] * dt * dt);
    return r;
  endfunction

  // Vos(TC, T, RANGE, VDD)
  function automatic real offset(input bit rng, input logic [4:0] code, input real t, input real vdd);
    return lagrange3(temps[0], temps[1], temps[2], vos_t[0][code], vos_t[1][code], vos_t[2][code], t)
         + (rng ? vos_high : 0.0) + vos_line * (vdd - vdd_ref);
  endfunction

  // ln of the ring's current or charge per cycle over VRING (Ceq) at VRING v and temperature t: piecewise linear in VRING
  // between the run's points, extended by the end segments, then quadratic in temperature
  function automatic real ring_log(input bit rng, input bit of_c, input real v, input real t);
    real at_t [NT];
    real ya, yb, va, vb;
    int j;
    for (int k = 0; k < NT; k++) begin
      j = (v > ring_v[rng][k][1]) ? 1 : 0;
      va = ring_v[rng][k][j];
      vb = ring_v[rng][k][j + 1];
      ya = $ln(of_c ? ring_c[rng][k][j] : ring_i[rng][k][j]);
      yb = $ln(of_c ? ring_c[rng][k][j + 1] : ring_i[rng][k][j + 1]);
      at_t[k] = ya + (yb - ya) * (v - va) / (vb - va);
    end
    return lagrange3(temps[0], temps[1], temps[2], at_t[0], at_t[1], at_t[2], t);
  endfunction

  // the string's current less the ring's at VRING v
  function automatic real excess(input bit rng, input real v, input real t);
    return (v - vos) / r_string - $exp(ring_log(rng, 0, v, t));
  endfunction

  // loop: VRING where the ring draws the string's current (VRING - Vos) / R, the upper of the two
  // crossings (the lower one, a few mV above Vos, is the zero-current state that the start-up cell
  // leaves); then eq. 7, F = I / (Ceq VRING) = (1 - Vos/VRING) / (R Ceq)
  function automatic real loop_frequency(input bit rng, input logic [4:0] tc, input logic [5:0] ft,
                                         input real t, input real vdd);
    real lo, hi, mid;
    vos = offset(rng, tc, t, vdd);
    r_string = resistance(rng, ft, t);
    hi = 1.5;
    lo = hi;
    while (excess(rng, lo, t) <= 0.0 && lo > vos + 0.01) lo -= 0.005;
    if (excess(rng, lo, t) <= 0.0) $fatal(1, "drato_model: no working point above Vos = %g V", vos);
    for (int n = 0; n < 50; n++) begin
      mid = 0.5 * (lo + hi);
      if (excess(rng, mid, t) > 0.0) lo = mid;
      else hi = mid;
    end
    vring = 0.5 * (lo + hi);
    i_branch = (vring - vos) / r_string;
    ceq = $exp(ring_log(rng, 1, vring, t));
    return (1.0 - vos / vring) / (r_string * ceq);
  endfunction

  // F now, on its way from f_start to f_target
  function automatic real frequency_now();
    return f_target + (f_start - f_target) * $exp(-($realtime * 1e-9 - t_change) / tau_s);
  endfunction

  // read the block parameters: every table entry and every scalar once, then the end line
  task automatic read_params();
    int fd, got, rng, k, i;
    int rings = 0, segments = 0, offsets = 0, scalars = 0;
    string key, path;
    real a, b, c;
    path = PARAMS;
    void'($value$plusargs("drato_params=%s", path));
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "drato_model: cannot open %s", path);
    key = "";
    while ($fscanf(fd, "%s", key) == 1 && key != "end") begin
      got = 1;
      if (key == "#") void'($fgets(key, fd));
      else if (key == "temps") got = $fscanf(fd, "%f %f %f", temps[0], temps[1], temps[2]) - 2;
      else if (key == "vos_high") got = $fscanf(fd, "%f", vos_high);
      else if (key == "vos_line") got = $fscanf(fd, "%f", vos_line);
      else if (key == "vdd_ref") got = $fscanf(fd, "%f", vdd_ref);
      else if (key == "tau_s") got = $fscanf(fd, "%f", tau_s);
      else if (key == "ring") begin
        got = $fscanf(fd, "%d %d %d %f %f %f", rng, k, i, a, b, c) - 5;
        ring_v[rng][k][i] = a;
        ring_c[rng][k][i] = b;
        ring_i[rng][k][i] = c;
        rings++;
      end else if (key == "segment") begin
        got = $fscanf(fd, "%d %d %f %f %f", rng, k, a, b, c) - 4;
        r25[rng][k] = a;
        r_tc1[rng][k] = b;
        r_tc2[rng][k] = c;
        segments++;
      end else if (key == "vos") begin
        got = $fscanf(fd, "%d %d %f", k, i, a) - 2;
        vos_t[k][i] = a;
        offsets++;
      end else $fatal(1, "drato_model: unknown key %s in %s", key, path);
      if (got != 1) $fatal(1, "drato_model: garbled line at key %s in %s", key, path);
      if (key == "temps" || key == "vos_high" || key == "vos_line" || key == "vdd_ref" || key == "tau_s") scalars++;
    end
    $fclose(fd);
    if (key != "end") $fatal(1, "drato_model: %s ends before its end line", path);
    if (rings != 2 * NT * NV || segments != 14 || offsets != 32 * NT || scalars != 5)
      $fatal(1, "drato_model: %s holds %0d ring, %0d segment, %0d vos and %0d other lines, not %0d, 14, %0d and 5",
             path, rings, segments, offsets, scalars, 2 * NT * NV, 32 * NT);
    if (tau_s <= 0.0 || vdd_ref <= 0.0) $fatal(1, "drato_model: %s has no positive tau_s or vdd_ref", path);
    loaded = 1;
  endtask

  initial begin
    CLK = 1'b0;
    read_params();
  end

  // settle towards the new working point after any change of code, range, supply or temperature
  always @(RANGE, TC, FT, VDD, TEMP, loaded) begin
    wait (loaded);
    f_start = (VDD < VDD_ON || f_target == 0.0) ? 0.0 : frequency_now();
    t_change = $realtime * 1e-9;
    f_target = (VDD < VDD_ON) ? 0.0 : loop_frequency(RANGE, TC, FT, TEMP, VDD);
    if (f_start == 0.0) f_start = 0.5 * f_target;
  end

  // clock: half a period at the present frequency, held low below the supply range
  always begin
    real f;
    wait (loaded && f_target > 0.0);
    f = frequency_now();
    #(0.5e9 / f) CLK = (VDD < VDD_ON) ? 1'b0 : ~CLK;
  end

endmodule

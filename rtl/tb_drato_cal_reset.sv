// DRATO calibration controller reset test
`timescale 1ns / 1ps

// Both clocks run, every input is 0 and rst_n is low from the start. Each output bit must be 0 or 1
// during reset and just after its release; the last line is `unknown_outputs = N`, the number of
// output bits found x or z at any of the checks.
module tb_drato_cal_reset;
  localparam int WIDTH = 26;  // ft, count, busy, done, err_timeout, err_range

  logic        clk_ref = 1'b0;
  logic        osc_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        measure = 1'b0;
  logic [5:0]  ft_in = 6'd0;
  logic [15:0] target = 16'd0;

  wire [5:0]   ft;
  wire [15:0]  count;
  wire         busy, done, err_timeout, err_range;
  wire [WIDTH-1:0] outputs = {ft, count, busy, done, err_timeout, err_range};

  logic [WIDTH-1:0] unknown = '0;  // bits found x or z
  int checks = 0;

  drato_cal dut (
    .clk_ref(clk_ref), .rst_n(rst_n), .osc_clk(osc_clk), .start(start), .measure(measure),
    .ft_in(ft_in), .target(target), .ft(ft), .count(count), .busy(busy), .done(done),
    .err_timeout(err_timeout), .err_range(err_range));

  // run the 1 MHz reference and a 32 kHz CLK
  always #500 clk_ref = ~clk_ref;
  always #15625 osc_clk = ~osc_clk;

  // record the unknown bits of the outputs now
  task automatic check(input string when);
    logic [WIDTH-1:0] now;
    for (int k = 0; k < WIDTH; k++) now[k] = (outputs[k] !== 1'b0 && outputs[k] !== 1'b1);
    if (now != '0) $display("unknown output bits %b %s", now, when);
    unknown |= now;
    checks++;
  endtask

  initial begin
    // check during reset, after a few cycles of each clock
    #(5000) check("after 5 reference cycles in reset");
    #(100000) check("after 3 CLK cycles in reset");
    // release between reference edges, then check just after
    #(300) rst_n = 1'b1;
    #1 check("1 ns after release");
    for (int k = 1; k <= 4; k++) begin
      @(posedge clk_ref) #1;
      check($sformatf("%0d reference cycles after release", k));
    end
    repeat (2) @(posedge osc_clk);
    #1 check("2 CLK cycles after release");
    #(100000) check("0.1 ms after release");
    $display("checks: %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end
endmodule

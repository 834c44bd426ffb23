// DRATO model frequency at one set of conditions
`timescale 1ns / 1ps

module tb_drato_model;
  logic       range_sel;
  logic [4:0] tc;
  logic [5:0] ft;
  real        vdd;
  real        temp;
  logic       clk;
  int         code;
  real        t_first, t_last;

  drato_model dut (.RANGE(range_sel), .TC(tc), .FT(ft), .VDD(vdd), .TEMP(temp), .CLK(clk));

  initial begin
    // conditions from the command line
    range_sel = 0;
    tc = 16;
    ft = 25;
    vdd = 1.8;
    temp = 27.0;
    if ($value$plusargs("range=%d", code)) range_sel = code[0];
    if ($value$plusargs("tc=%d", code)) tc = code[4:0];
    if ($value$plusargs("ft=%d", code)) ft = code[5:0];
    void'($value$plusargs("vdd=%f", vdd));
    void'($value$plusargs("temp=%f", temp));

    // settle for twenty time constants, then time 64 periods
    wait (dut.loaded && dut.f_target > 0.0);
    #(20.0 * dut.tau_s * 1e9);
    @(posedge clk) t_first = $realtime;
    repeat (64) @(posedge clk);
    t_last = $realtime;
    $display("model range=%0d tc=%0d ft=%0d vdd=%g temp=%g vring=%.6f vos=%.6f r_ohm=%.6e i_a=%.6e ceq_f=%.6e",
             range_sel, tc, ft, vdd, temp, dut.vring, dut.vos, dut.r_string, dut.i_branch, dut.ceq);
    $display("f_model_hz = %.6f", 64.0e9 / (t_last - t_first));
    $finish;
  end
endmodule

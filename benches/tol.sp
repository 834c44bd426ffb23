DRATO tolerance study: low-range frequency at the shared options, then ten times tighter

.include ../cells/drato_top.spice
.include drive.inc

vdd vdd 0 pwl(0 0 10u {vdd})
vload vddl 0 pwl(0 0 10u {vdd})
xrange vdd 0 0 vdd vdd range sky130_fd_sc_hd__inv_1
xbench vdd vddl range clk drato_bench

.save v(clk)
.tran 0.2u 2.45m 0 0.2u

.control
* run at the options that every bench shares, then with reltol, abstol, vntol and the step ten times tighter
run
meas tran ta1 when v(clk)=0.9 rise=1 td=1.8m
meas tran ta2 when v(clk)=0.9 rise=21 td=1.8m
let f_default=20/(ta2-ta1)
* keep it as a string: the next tran makes a new plot, where this vector is not seen
set f_default = "$&f_default"
option reltol=1e-5 abstol=1e-15 vntol=1e-8
tran 0.02u 2.45m 0 0.02u
meas tran tb1 when v(clk)=0.9 rise=1 td=1.8m
meas tran tb2 when v(clk)=0.9 rise=21 td=1.8m
let f_tight=20/(tb2-tb1)
let f_default_khz=$f_default/1k
let f_tight_khz=f_tight/1k
let f_shift_pct=abs(f_tight-$f_default)/$f_default*100
print f_default_khz f_tight_khz f_shift_pct
.endc
.end

DRATO regulation loop: one-LSB frequency-trim step in each range

.include ../cells/drato_top.spice
.include drive.inc

* FT goes from 24 to 25 at tstep: FT0 rises; one run in the low range, one in the high range
.param tstep=1.6m tstop=2.4m rng=0
vdd vdd 0 pwl(0 0 10u {vdd})
vload vddl 0 pwl(0 0 10u {vdd})

xcodes vdd 0 tc4 tc3 tc2 tc1 tc0 ft5 ft4 ft3 ft2 ft1 ft0b drato_codes tc=16 ft=24
vstep stepn 0 pwl(0 {vdd} {tstep} {vdd} {tstep+20n} 0)
xstep stepn 0 0 vdd vdd ft0 sky130_fd_sc_hd__inv_1
vrange rangen 0 {vdd*(1-rng)}
xrange rangen 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

xdut vdd 0 range tc4 tc3 tc2 tc1 tc0 ft5 ft4 ft3 ft2 ft1 ft0 clk drato_top
xload clk vddl 0 drato_clk_load

.save v(clk) v(ft0)
.tran 0.2u {tstop} 0 0.2u
.control
run
wrdata loop_low.txt v(clk) v(ft0)
alterparam rng=1
reset
run
wrdata loop_high.txt v(clk) v(ft0)
.endc
.end

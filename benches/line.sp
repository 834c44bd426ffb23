DRATO line sensitivity, low range, 1.62 V then 1.98 V in one run

.include ../cells/drato_top.spice
.include drive.inc

* supply: ramp to 1.62 V, then a 100 us step to 1.98 V once the first window is measured
.param vlow=1.62 vhigh=1.98 tstep=4m tstop=6.6m
vdd vdd 0 pwl(0 0 100u {vlow} {tstep} {vlow} {tstep+100u} {vhigh})
vload vddl 0 pwl(0 0 100u {vlow} {tstep} {vlow} {tstep+100u} {vhigh})

xrange vdd 0 0 vdd vdd range sky130_fd_sc_hd__inv_1
xbench vdd vddl range clk drato_bench

.save v(clk)
.tran 0.2u {tstop} 0 0.2u

* 30 periods at each supply: after 2.5 ms at 1.62 V, and 1 ms after the step to 1.98 V
.meas tran tl1 when v(clk)=0.81 rise=1 td=2.5m
.meas tran tl2 when v(clk)=0.81 rise=31 td=2.5m
.meas tran th1 when v(clk)=0.99 rise=1 td=5.1m
.meas tran th2 when v(clk)=0.99 rise=31 td=5.1m
.meas tran f_162_khz param='30/(tl2-tl1)/1k'
.meas tran f_198_khz param='30/(th2-th1)/1k'
.meas tran line_ppm_v param='abs(f_198_khz-f_162_khz)/(0.5*(f_198_khz+f_162_khz))/(vhigh-vlow)*1e6'
.end

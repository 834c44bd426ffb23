DRATO level shifter: the ring on a held VRING, the level shifter and a flip-flop's clock pin

.include ../cells/drato_ring.spice
.include ../cells/drato_ls.spice
.include drive.inc

* vring: the ring's supply, held by a source in this block bench only (0.5 V at tt; 0.6 V at ss_cold and
* 0.44 V at ff_hot by parameter); range = 1: high range, 0: low range, RANGE through a kit inverter
.param vring=0.5 range=1
* run length: ten periods of the slowest corner's ring (ss_cold at 0.6 V: 13 us high, 52 us low)
.param tstop={150u+450u*(1-range)} tmax={20n+60n*(1-range)}

* supplies apart: ring and RANGE inverter, level shifter, flip-flop
vdd vdd 0 {vdd}
vls vddls 0 {vdd}
vload vddl 0 {vdd}
vr vring 0 {vring}
vr0 vring0 0 {vring}
vrange rangen 0 {vdd*(1-range)}
xrange rangen 0 0 vdd vdd rng sky130_fd_sc_hd__inv_1

xring vdd 0 vring rng out outb drato_ring
xls vddls 0 vring out outb clk drato_ls
xload clk vddl 0 drato_clk_load
* the same ring without the level shifter: the difference of the two is the level shifter's VRING charge
xring0 vdd 0 vring0 rng out0 outb0 drato_ring

* each ring leaves its DC point from a kick on its first stage
.ic v(xring.n1)=0 v(xring0.n1)=0

* the charge difference is about 1e-3 of the ring's own: the default reltol leaves 0.2 fF of error in it
.options reltol=1e-5 chgtol=1e-17
.save v(clk) v(out) v(out0) v(vddls) v(vring) i(vls) i(vr) i(vr0)
.tran 5n {tstop} 0 {tmax}

.control
run
* thresholds: half of each swing, read from the supplies themselves
let hv = v(vddls)[0]/2
let hr = v(vring)[0]/2
let lo = v(vddls)[0]*0.1
let hi = v(vddls)[0]*0.9
* six whole periods from the fourth CLK rise
meas tran t1 when v(clk)=$&hv rise=4
meas tran t2 when v(clk)=$&hv rise=10
meas tran tf when v(clk)=$&hv fall=1 td=t1
let f_clk_khz = 6/(t2-t1)/1k
let duty_pct = 100*(tf-t1)/((t2-t1)/6)
* CLK rises per ring period, six of each: 1 when every period has one clean edge
meas tran r1 when v(out)=$&hr rise=1 td=t1
meas tran r2 when v(out)=$&hr rise=7 td=t1
let edges_per_period = (r2-r1)/(t2-t1)
meas tran t_rise trig v(clk) val=$&lo rise=5 targ v(clk) val=$&hi rise=5
meas tran t_fall trig v(clk) val=$&hi fall=5 targ v(clk) val=$&lo fall=5
let clk_rise_ns = t_rise*1e9
let clk_fall_ns = t_fall*1e9
* level shifter's VDD current over the whole periods
meas tran q_ls integ i(vls) from=t1 to=t2
let i_ls_na = -q_ls/(t2-t1)*1e9
* VRING charge per cycle with the level shifter, less the bare ring's, as fF at 0.5 V
meas tran q_ring integ i(vr) from=t1 to=t2
meas tran a0 when v(out0)=$&hr rise=4
meas tran b0 when v(out0)=$&hr rise=10
meas tran q_ring0 integ i(vr0) from=a0 to=b0
let q_vring_ff = (q_ring0-q_ring)/6/0.5*1e15
print f_clk_khz i_ls_na duty_pct q_vring_ff edges_per_period clk_rise_ns clk_fall_ns
.endc
.end

DRATO oscillator from a supply ramp, range switched up and back

.include ../cells/drato_top.spice
.include drive.inc

* supply ramp length (the startup row sets it) and the range timeline: the low range runs 2.5 ms past
* the ramp's end, so a 1 ms ramp leaves start-up as much time as a 10 us one; the high range 0.6 ms (it
* settles within 0.1 ms at every corner, and the post reads its last 0.3 ms), the low range again 1 ms
* (settled within 0.55 ms; the post reads its last 0.3 ms)
* A run at another ramp than the 100 us default is the startup row's (10 us and 1 ms), which reads only the
* low range's start and final period: it keeps RANGE low and stops where RANGE would rise, 2.5 ms past the
* ramp, saving the high range's four times denser edges (about half the run)
.param tramp=100u
.param lowonly={abs(tramp-100u) > 1u}
.param tup={tramp+2.5m} tdown={tramp+3.1m}
.param tstop={lowonly ? tramp+2.5m : tramp+4.1m}

* supply of the IP, and of the load flip-flop apart
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vload vddl 0 pwl(0 0 {tramp} {vdd})

* RANGE low, high from tup, low again from tdown, through a kit inverter with 20 ns input edges; in a
* startup run its edges lie 1 s late, past the run's end
vrange rangen 0 pwl(0 {vdd} {tup+lowonly} {vdd} {tup+lowonly+20n} 0 {tdown+lowonly} 0 {tdown+lowonly+20n} {vdd})
xrange rangen 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

xbench vdd vddl range clk drato_bench

.save v(clk) v(range)
.tran 0.2u {tstop} 0 0.2u
.control
run
wrdata osc.txt v(clk) v(range)
.endc
.end

DRATO restart: the branch current forced to zero after start, then released

.include ../cells/drato_top.spice
.include drive.inc

* timeline: supply ramp, start, dropout from tdrop for thold, then the restart to tstop
.param tramp=10u
.param tdrop=2.5m thold=0.3m tstop=4.5m

vdd vdd 0 pwl(0 0 {tramp} {vdd})
vload vddl 0 pwl(0 0 {tramp} {vdd})
xcodes vdd 0 tc4 tc3 tc2 tc1 tc0 ft5 ft4 ft3 ft2 ft1 ft0 drato_codes tc=10 ft=25

* RANGE held low through a kit inverter
vrangen rangen 0 pwl(0 0 {tramp} {vdd})
xrange rangen 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

xdut vdd 0 range tc4 tc3 tc2 tc1 tc0 ft5 ft4 ft3 ft2 ft1 ft0 clk drato_top
xload clk vddl 0 drato_clk_load

* dropout: a kit PMOS ties PG to VDD while DROP is high; long, so that off it leaks far below a pA
vdrop drop 0 pwl(0 0 {tdrop} 0 {tdrop+20n} {vdd} {tdrop+thold} {vdd} {tdrop+thold+20n} 0)
xdropi drop 0 0 vdd vdd dropb sky130_fd_sc_hd__inv_1
xdrop xdut.pg dropb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.save v(clk) v(drop)
.tran 0.2u {tstop} 0 0.2u
.control
run
wrdata restart.txt v(clk) v(drop)
.endc
.end

* Stand-ins for the offset bench's test: a kit inverter and NMOS, a string, a start-up and a core with a
* known offset law (read first, they hide the real cells). VOS0 and NUT set the two-sided array's law
* Vos(code) = NUT*ln((15 + code)/(46 - code)) + VOS0; GAIN = 0 removes every crossing. SLOW adds a tail
* of SLOW volts decaying with TAU to VRING's working point, a loop that settles late.
.param nut=0.036 vos0=0.165 gain=1 slow=0 tau=1m
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
by Y VGND v = {v(VPWR)*(1 - u(v(A) - v(VPWR)/2))}
.ends sky130_fd_sc_hd__inv_1
.subckt sky130_fd_pr__nfet_01v8 d g s b w=1 l=1 ad=0 as=0 pd=0 ps=0
rds d s 1g
.ends sky130_fd_pr__nfet_01v8
.subckt drato_res VDD VSS VRES RANGE FT5 FT4 FT3 FT2 FT1 FT0
* 40 MOhm in four parts, with the inner nodes that the bench's .nodeset names
rs1 VRES uf 4meg
rs2 uf tap 6meg
rs3 tap lf 10meg
rs4 lf VSS 20meg
.ends drato_res
.subckt drato_start VDD VSS PG
rk PG VSS 1g
.ends drato_start
.subckt drato_core VDD VSS VRES VRING PG TC4 TC3 TC2 TC1 TC0 INR INF O1 DL
* the loop's working point, through 1 kOhm: VRES 0.33 V, PG 0.9 V, and VRING where the output current
* is zero at the default code 16, as in a settled loop
vr r 0 0.33
rr r VRES 1k
bf f 0 v = {0.33 + vos0 + nut*ln(31/30)} + {slow}*exp(-time/{tau})
rf f VRING 1k
vp p 0 0.9
rp p PG 1k
* the output current crosses zero where VRING - VRES is the law's Vos at the pins' code, and flows into
* O1 above it, as the real core's does (the bench's servo needs the sign)
bi VSS O1 i = {gain*1n*tanh((v(VRING) - v(VRES) - nut*ln((15 + 16*u(v(TC4)-0.9) + 8*u(v(TC3)-0.9)
+ + 4*u(v(TC2)-0.9) + 2*u(v(TC1)-0.9) + u(v(TC0)-0.9))/(46 - 16*u(v(TC4)-0.9) - 8*u(v(TC3)-0.9)
+ - 4*u(v(TC2)-0.9) - 2*u(v(TC1)-0.9) - u(v(TC0)-0.9))) - vos0)/5m) + 0.5n*(1 - gain)}
.ends drato_core
.subckt drato_comp VDD VSS VRES VRING INR INF O1 DL RANGE
* the filters' DC path only
rr VRES INR 1k
rf VRING INF 1k
ro O1 VSS 1meg
rd DL VSS 1meg
.ends drato_comp

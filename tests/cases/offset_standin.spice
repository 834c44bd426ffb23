* Stand-ins for the offset bench's test: a kit inverter and a core with a known offset law
* (read first, they hide the real cells). VOS0 and NUT set the law Vos(code) = NUT*ln(1+code) + VOS0;
* GAIN = 0 removes every crossing.
.param nut=0.036 vos0=0 gain=1
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
by Y VGND v = {v(VPWR)*(1 - u(v(A) - v(VPWR)/2))}
.ends sky130_fd_sc_hd__inv_1
.subckt drato_core VDD VSS VRES VRING PG TC4 TC3 TC2 TC1 TC0 INR INF O1 DL
* the pin current crosses zero where VRING - VRES is the law's Vos at the pins' code
bi PG VSS i = {gain*1n*tanh((v(VRING) - v(VRES) - nut*ln(1 + 16*u(v(TC4)-0.9) + 8*u(v(TC3)-0.9)
+ + 4*u(v(TC2)-0.9) + 2*u(v(TC1)-0.9) + u(v(TC0)-0.9)) - vos0)/5m) + 0.5n*(1 - gain)}
.ends drato_core
.subckt drato_comp VDD VSS VRES VRING INR INF O1 DL
* the filters' DC path only
rr VRES INR 1k
rf VRING INF 1k
ro O1 VSS 1meg
rd DL VSS 1meg
.ends drato_comp

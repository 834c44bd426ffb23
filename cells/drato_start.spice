* DRATO start-up: senses the branch current, kicks PG while it is absent

* KG follows a supply ramp through xck, divided by xcks; the copy of the branch current pulls it down.
* A high-VT PMOS held off lifts KG by its leakage whenever the copy is absent, so the loop has no DC
* state without current (one crossing in the open-loop run); its pA at 0 C only make it a slow backstop.

.subckt drato_start VDD VSS PG
* copy of the branch current: 16 of the core's mirror units (2/8) in series, 1/64 of M1's four in parallel
* (by ratio 0.16 nA low range, 0.6 nA high): the KG pull-down must empty KG within 0.2 ms of the loop starting
xc1 c1 PG VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy, unit 1 of 16
xc2 c2 PG c1 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy, unit 2 of 16
xc3 c3 PG c2 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy, unit 3 of 16
xc4 c4 PG c3 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy, unit 4 of 16
xc5 c5 PG c4 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy, unit 5 of 16
xc6 c6 PG c5 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy, unit 6 of 16
xc7 c7 PG c6 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy, unit 7 of 16
xc8 c8 PG c7 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy, unit 8 of 16
xc9 c9 PG c8 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy, unit 9 of 16
xc10 c10 PG c9 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy, unit 10 of 16
xc11 c11 PG c10 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy, unit 11 of 16
xc12 c12 PG c11 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy, unit 12 of 16
xc13 c13 PG c12 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy, unit 13 of 16
xc14 c14 PG c13 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy, unit 14 of 16
xc15 c15 PG c14 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy, unit 15 of 16
xc16 sn PG c15 VDD sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy, unit 16 of 16
* copy mirror: KG is pulled down by half the copy current (78 pA low range), three times the pull-up's
* leak at ff, 70 C; half, so that the copy's own junction leak, mirrored, stays below the pull-up's
xnd1 sn sn VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=10 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ diode, 1 of 2; long: no leak at ff, 70 C
xnd2 sn sn VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=10 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ diode, 2 of 2
xnp KG sn VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=10 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ pull-down
* kick gate: a ramp lifts KG to a quarter of VDD, so the kick stays below the diode's working current
xck VDD KG sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ 76 fF
xcks VSS KG VSS VSS sky130_fd_pr__pfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 250 fF in accumulation, own well on VSS
* static pull-up: off high-VT PMOS; 0.2 pA at ss, 0 C, 26 pA at ff, 70 C against 78 pA of pull-down
xlu KG VDD VDD VDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ leak only, never biased
* kick: long, so a high KG stays a nA kick and an off kick leaks under 1 pA at ff, 70 C
xk PG KG VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ kick
* wire estimates
cw_kg KG VSS 2f
cw_sn sn VSS 2f
.ends drato_start

* DRATO level shifter: VRING swing to 1.8 V CLK

* Four reference devices in series at VRING: together one long low-VT NMOS of L = 80 um
.subckt drato_ls_ref4 d s VRING VSS
* L = 20 um is the longest the kit's models bin; four in series make one 80 um channel
xr1 d VRING r1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2 r1 VRING r2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr3 r2 VRING r3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr4 r3 VRING s VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends drato_ls_ref4

* One side: node N pulled down by its input through a cascode, pulled up by a limited cross-coupled PMOS
.subckt drato_ls_half VDD VSS VRING PB IN N NO
* input: low-VT, so 0.44-0.6 V on its gate sinks 70-270 nA; L = 0.5 um beats 0.15 um (the kit's VT rises
* at short L) and keeps 0.21 um2 of gate on the ring's buffer; its drain sees nx only, never VDD
xin nx IN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cascode at VRING: holds nx at 0.36-0.40 V whatever N does, and with the input sets the pull-down
* current (120 nA at tt); L = 1 um tracks the reference devices over the corners. Its own gate is
* VRING's DC node, which gets back each cycle the charge that N's swing takes from it
xcas N VRING nx VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* current limit, mirrored from PB: 27 nA at tt, 3.2 to 9.7 times below the pull-down at the corners
xlim ny PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* cross-coupled PMOS: minimum size, so N and NO stay small
xcross N NO ny VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends drato_ls_half

.subckt drato_ls VDD VSS VRING IN INB CLK
* reference: 4 x 80 um of low-VT channel at VRING draws 0.9 nA (2 nA at ss, 0 C) from VDD into the
* diode, and no DC current from VRING; the cascodes' device type, so the limit follows the pull-down
xref1 PB r1 VRING VSS drato_ls_ref4
xref2 r1 r2 VRING VSS drato_ls_ref4
xref3 r2 r3 VRING VSS drato_ls_ref4
xref4 r3 VSS VRING VSS drato_ls_ref4
* diode: L = 8 um against the limiters' 0.5 um mirrors 0.9 nA up to 27 nA
xdio PB PB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* the regenerative latch: IN high pulls A low and lets B rise; INB high pulls B low and lets A rise
xha VDD VSS VRING PB IN A B drato_ls_half
xhb VDD VSS VRING PB INB B A drato_ls_half

* output PMOS gate YP: fast rise when B falls, a limited fall when B rises, so the output PMOS turns on
* only after A has turned the output NMOS off; standard-VT devices keep the crowbar window narrow
xyp YP B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xyn YP B ys VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* limiter at VRING: 30-40 nA caps the crowbar while B crosses the middle
xyl ys VRING VSS VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output: minimum devices drive 22 fF in 5-15 ns; the NMOS gate is A, which falls first at CLK's rise
* and rises last at its fall, so the two never conduct together
xop CLK YP VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon CLK A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
cwa A VSS 0.5f
cwb B VSS 0.5f
cwy YP VSS 0.3f
cwp PB VSS 0.5f
cwc CLK VSS 0.5f
.ends drato_ls

* DRATO core: current mirror, OTA with a two-sided TC array, TC decode

* Mirror unit: standard-VT PMOS, 2/8: its gm/Id stays at 17/V from 2.5 to 10 nA (tt), so M1 and M2's
* mismatch gives the same current ratio in both ranges
.subckt drato_core_mu d g vdd
xm d g vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 16 um2: 1.5 mV VT sigma; 2.5 nA a unit low range, 10 nA high
.ends drato_core_mu

* Load unit: long NMOS in weak inversion; the diode and the output units are the same instance kind
.subckt drato_core_lu d g vss
xm d g vss vss sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 8 um2; 0.3 nA a unit
.ends drato_core_lu

* Gate switches of one array group: EN high ties the group's gates to the input IN, low to the common
* source, which holds the group off at VSG = 0
.subckt drato_core_sw g en in ts vss
xn g en in vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.3 V overdrive at 0.5 V; drives gates only
xp g en ts ts sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ in the pair's well
.ends drato_core_sw

* Inverter of one TC bit for the VRES-side groups, static
.subckt drato_core_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends drato_core_inv

.subckt drato_core VDD VSS VRES VRING PG TC4 TC3 TC2 TC1 TC0 INR INF O1 DL
* mirror: diode Md one unit, M1 = M2 = 4 units (k = 4), OTA tail four units (I)
xmd PG PG VDD drato_core_mu $ diode: branch current is 4 x its current
xm1_0 VRES PG VDD drato_core_mu $ M1, unit 1 of 4
xm1_1 VRES PG VDD drato_core_mu $ M1, unit 2 of 4
xm1_2 VRES PG VDD drato_core_mu $ M1, unit 3 of 4
xm1_3 VRES PG VDD drato_core_mu $ M1, unit 4 of 4
xm2_0 VRING PG VDD drato_core_mu $ M2, unit 1 of 4
xm2_1 VRING PG VDD drato_core_mu $ M2, unit 2 of 4
xm2_2 VRING PG VDD drato_core_mu $ M2, unit 3 of 4
xm2_3 VRING PG VDD drato_core_mu $ M2, unit 4 of 4
xmt_0 ts PG VDD drato_core_mu $ tail, unit 1 of 4: a tail of I keeps the VRING side's I/4 far above the array's leakage
xmt_1 ts PG VDD drato_core_mu $ tail, unit 2 of 4
xmt_2 ts PG VDD drato_core_mu $ tail, unit 3 of 4
xmt_3 ts PG VDD drato_core_mu $ tail, unit 4 of 4

* input pair and TC array, one n-well on the common source ts. Finger 1/0.5; a VRES-side unit is one
* finger, a VRING-side unit 36 fingers. VRES side: 6 base units and (31 - TC) switched units;
* VRING side: 6 base units and TC switched units. With the load mirror's ratio 3:
*   Vos = n UT ln(3 x 36 x (6 + TC) / (6 + 31 - TC))
* span 103 to 240 mV over codes 0-31 (tt, offset bench), centre n UT ln(108) at TC 15.5, steps 3.4 mV at
* mid codes to 5.5 mV at codes 3 and 28. The base of 6 units, not 15 (span 127 to 209 mV, steps up to
* 3.0 mV), lets every corner land on a code: the design calculation needs 118 mV at ff_hot, 171 mV at tt
* and 227 mV at ss_cold (ring attempt 2, docs/failures.md); the larger steps cost up to about half a
* step of slope, which the final FT and the code's neighbour in the drift bench's search partly take back. K (the VRING-side unit's
* fingers) moves the centre: one finger more is n UT ln((K+1)/K), 1 mV. Each group is one multi-finger device
* with its drains shared between fingers: few drain instances and no field-edge perimeter on DL. ngspice
* runs in its HSPICE-compatible mode (the kit's spinit), which bins a group by its finger's width, as drawn.
xpa O1 INR ts ts sky130_fd_pr__pfet_01v8 w=6 l=0.5 nf=6 ad=1.74 as=1.74 pd=9.48 ps=9.48 $ VRES side, base: 6 units
xa0 O1 ga0 ts ts sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ VRES side, on while TC0 is low: 1 unit
xa1 O1 ga1 ts ts sky130_fd_pr__pfet_01v8 w=2 l=0.5 nf=2 ad=0.58 as=0.58 pd=3.16 ps=3.16 $ VRES side, on while TC1 is low: 2 units
xa2 O1 ga2 ts ts sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=4 ad=1.16 as=1.16 pd=6.32 ps=6.32 $ VRES side, on while TC2 is low: 4 units
xa3 O1 ga3 ts ts sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=8 ad=2.32 as=2.32 pd=12.64 ps=12.64 $ VRES side, on while TC3 is low: 8 units
xa4 O1 ga4 ts ts sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=16 ad=4.64 as=4.64 pd=25.28 ps=25.28 $ VRES side, on while TC4 is low: 16 units
xpb DL INF ts ts sky130_fd_pr__pfet_01v8 w=216 l=0.5 nf=216 ad=62.64 as=62.64 pd=341.28 ps=341.28 $ VRING side, base: 6 units
xb0 DL gb0 ts ts sky130_fd_pr__pfet_01v8 w=36 l=0.5 nf=36 ad=10.44 as=10.44 pd=56.88 ps=56.88 $ VRING side, on while TC0 is high: 1 unit
xb1 DL gb1 ts ts sky130_fd_pr__pfet_01v8 w=72 l=0.5 nf=72 ad=20.88 as=20.88 pd=113.76 ps=113.76 $ VRING side, on while TC1 is high: 2 units
xb2 DL gb2 ts ts sky130_fd_pr__pfet_01v8 w=144 l=0.5 nf=144 ad=41.76 as=41.76 pd=227.52 ps=227.52 $ VRING side, on while TC2 is high: 4 units
xb3 DL gb3 ts ts sky130_fd_pr__pfet_01v8 w=288 l=0.5 nf=288 ad=83.52 as=83.52 pd=455.04 ps=455.04 $ VRING side, on while TC3 is high: 8 units
xb4 DL gb4 ts ts sky130_fd_pr__pfet_01v8 w=576 l=0.5 nf=576 ad=167.04 as=167.04 pd=910.08 ps=910.08 $ VRING side, on while TC4 is high: 16 units
xi0 TC0 tcb0 VDD VSS drato_core_inv $ TC0 inverted for the VRES side
xi1 TC1 tcb1 VDD VSS drato_core_inv $ TC1 inverted for the VRES side
xi2 TC2 tcb2 VDD VSS drato_core_inv $ TC2 inverted for the VRES side
xi3 TC3 tcb3 VDD VSS drato_core_inv $ TC3 inverted for the VRES side
xi4 TC4 tcb4 VDD VSS drato_core_inv $ TC4 inverted for the VRES side
xsb0 gb0 TC0 INF ts VSS drato_core_sw $ VRING-side group 0
xsb1 gb1 TC1 INF ts VSS drato_core_sw $ VRING-side group 1
xsb2 gb2 TC2 INF ts VSS drato_core_sw $ VRING-side group 2
xsb3 gb3 TC3 INF ts VSS drato_core_sw $ VRING-side group 3
xsb4 gb4 TC4 INF ts VSS drato_core_sw $ VRING-side group 4
xsa0 ga0 tcb0 INR ts VSS drato_core_sw $ VRES-side group 0
xsa1 ga1 tcb1 INR ts VSS drato_core_sw $ VRES-side group 1
xsa2 ga2 tcb2 INR ts VSS drato_core_sw $ VRES-side group 2
xsa3 ga3 tcb3 INR ts VSS drato_core_sw $ VRES-side group 3
xsa4 ga4 tcb4 INR ts VSS drato_core_sw $ VRES-side group 4

* load mirror: diode on the VRING side, 3 output units on the VRES side (ratio 3)
xnl DL DL VSS drato_core_lu $ diode
xno_0 O1 DL VSS drato_core_lu $ output, unit 1 of 3
xno_1 O1 DL VSS drato_core_lu $ output, unit 2 of 3
xno_2 O1 DL VSS drato_core_lu $ output, unit 3 of 3

* second stage: 1 load units sink the diode's current I/4 at balance, when each carries the VRING
* side's current I/4
xn2_0 PG O1 VSS drato_core_lu $ second stage, unit 1 of 1

* No wire estimates: the core is drawn (layout/drato_core.py), and LVS can't match an ideal capacitor to
* a drawing. The estimates it had were PG 10f, ts 15f, O1 5f, DL 8f, VRES 5f, VRING 5f; the extraction
* holds Magic's wire capacitance instead.
.ends drato_core

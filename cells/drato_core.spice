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
xmt_0 ts PG VDD drato_core_mu $ tail, unit 1 of 4: a tail of I keeps the VRING side's I/20 far above the array's leakage
xmt_1 ts PG VDD drato_core_mu $ tail, unit 2 of 4
xmt_2 ts PG VDD drato_core_mu $ tail, unit 3 of 4
xmt_3 ts PG VDD drato_core_mu $ tail, unit 4 of 4

* input pair and TC array, one n-well on the common source ts. Finger 2/0.5; a VRES-side unit is 2
* fingers, a VRING-side unit 7 x that (14 fingers). VRES side: 14 base units and (31 - TC) switched units;
* VRING side: 14 base units and TC switched units. With the load mirror's ratio 19:
*   Vos = n UT ln(19 x 7 x (14 + TC) / (14 + 31 - TC))
* steps <= 3 mV over codes 3-28, span about 61 mV, centre n UT ln(133) at TC 15.5. K (the VRING-side unit's
* fingers) moves the centre: one finger pair more is n UT ln((K+1)/K). Each group is one multi-finger device
* with its drains shared between fingers: few drain instances and no field-edge perimeter on DL.
xpa O1 INR ts ts sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=28 ad=16.24 as=16.24 pd=72.24 ps=72.24 $ VRES side, base: 14 units
xa0 O1 ga0 ts ts sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=2 ad=1.16 as=1.16 pd=5.16 ps=5.16 $ VRES side, on while TC0 is low: 1 unit
xa1 O1 ga1 ts ts sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4 ad=2.32 as=2.32 pd=10.32 ps=10.32 $ VRES side, on while TC1 is low: 2 units
xa2 O1 ga2 ts ts sky130_fd_pr__pfet_01v8 w=16 l=0.5 nf=8 ad=4.64 as=4.64 pd=20.64 ps=20.64 $ VRES side, on while TC2 is low: 4 units
xa3 O1 ga3 ts ts sky130_fd_pr__pfet_01v8 w=32 l=0.5 nf=16 ad=9.28 as=9.28 pd=41.28 ps=41.28 $ VRES side, on while TC3 is low: 8 units
xa4 O1 ga4 ts ts sky130_fd_pr__pfet_01v8 w=64 l=0.5 nf=32 ad=18.56 as=18.56 pd=82.56 ps=82.56 $ VRES side, on while TC4 is low: 16 units
xpb DL INF ts ts sky130_fd_pr__pfet_01v8 w=392 l=0.5 nf=196 ad=113.68 as=113.68 pd=505.68 ps=505.68 $ VRING side, base: 14 units
xb0 DL gb0 ts ts sky130_fd_pr__pfet_01v8 w=28 l=0.5 nf=14 ad=8.12 as=8.12 pd=36.12 ps=36.12 $ VRING side, on while TC0 is high: 1 unit
xb1 DL gb1 ts ts sky130_fd_pr__pfet_01v8 w=56 l=0.5 nf=28 ad=16.24 as=16.24 pd=72.24 ps=72.24 $ VRING side, on while TC1 is high: 2 units
xb2 DL gb2 ts ts sky130_fd_pr__pfet_01v8 w=112 l=0.5 nf=56 ad=32.48 as=32.48 pd=144.48 ps=144.48 $ VRING side, on while TC2 is high: 4 units
xb3 DL gb3 ts ts sky130_fd_pr__pfet_01v8 w=224 l=0.5 nf=112 ad=64.96 as=64.96 pd=288.96 ps=288.96 $ VRING side, on while TC3 is high: 8 units
xb4 DL gb4 ts ts sky130_fd_pr__pfet_01v8 w=448 l=0.5 nf=224 ad=129.92 as=129.92 pd=577.92 ps=577.92 $ VRING side, on while TC4 is high: 16 units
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

* load mirror: diode on the VRING side, 19 output units on the VRES side (ratio 19)
xnl DL DL VSS drato_core_lu $ diode
xno_0 O1 DL VSS drato_core_lu $ output, unit 1 of 19
xno_1 O1 DL VSS drato_core_lu $ output, unit 2 of 19
xno_2 O1 DL VSS drato_core_lu $ output, unit 3 of 19
xno_3 O1 DL VSS drato_core_lu $ output, unit 4 of 19
xno_4 O1 DL VSS drato_core_lu $ output, unit 5 of 19
xno_5 O1 DL VSS drato_core_lu $ output, unit 6 of 19
xno_6 O1 DL VSS drato_core_lu $ output, unit 7 of 19
xno_7 O1 DL VSS drato_core_lu $ output, unit 8 of 19
xno_8 O1 DL VSS drato_core_lu $ output, unit 9 of 19
xno_9 O1 DL VSS drato_core_lu $ output, unit 10 of 19
xno_10 O1 DL VSS drato_core_lu $ output, unit 11 of 19
xno_11 O1 DL VSS drato_core_lu $ output, unit 12 of 19
xno_12 O1 DL VSS drato_core_lu $ output, unit 13 of 19
xno_13 O1 DL VSS drato_core_lu $ output, unit 14 of 19
xno_14 O1 DL VSS drato_core_lu $ output, unit 15 of 19
xno_15 O1 DL VSS drato_core_lu $ output, unit 16 of 19
xno_16 O1 DL VSS drato_core_lu $ output, unit 17 of 19
xno_17 O1 DL VSS drato_core_lu $ output, unit 18 of 19
xno_18 O1 DL VSS drato_core_lu $ output, unit 19 of 19

* second stage: 5 load units sink the diode's current I/4 at balance, when each carries the VRING
* side's current I/20
xn2_0 PG O1 VSS drato_core_lu $ second stage, unit 1 of 5
xn2_1 PG O1 VSS drato_core_lu $ second stage, unit 2 of 5
xn2_2 PG O1 VSS drato_core_lu $ second stage, unit 3 of 5
xn2_3 PG O1 VSS drato_core_lu $ second stage, unit 4 of 5
xn2_4 PG O1 VSS drato_core_lu $ second stage, unit 5 of 5

* wire estimates
cw_pg PG VSS 10f
cw_ts ts VSS 15f
cw_o1 O1 VSS 5f
cw_dl DL VSS 8f
cw_vres VRES VSS 5f
cw_vring VRING VSS 5f
.ends drato_core

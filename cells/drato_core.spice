* DRATO core: current mirror, adaptive-biasing OTA, TC array

* Mirror unit: standard-VT PMOS, long, so that M1 and M2 match and PG's gate load stays under 1 pF
.subckt drato_core_mu d g vdd
xm d g vdd vdd sky130_fd_pr__pfet_01v8 w=0.7 l=20 ad=0.203 as=0.203 pd=1.98 ps=1.98 $ 2 nA a unit, near moderate inversion
.ends drato_core_mu

* Input unit: standard-VT PMOS in weak inversion, body on the common source
.subckt drato_core_iu d g ts
xm d g ts ts sky130_fd_pr__pfet_01v8 w=16 l=1.1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 17.6 um2: 1.4 mV VT sigma; short and wide: deep weak inversion
.ends drato_core_iu

* Load unit: long NMOS, its mismatch referred to the input stays under 1 mV
.subckt drato_core_lu d g vss
xm d g vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 19 um2: 0.8 mV VT sigma
.ends drato_core_lu

* Gate switches of one TC bit: TC high ties the units' gates to the VRING input, low to the common source
.subckt drato_core_sw g tc inf ts vss
xn g tc inf vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 1.3 V overdrive at 0.5 V; drives gates only
xp g tc ts ts sky130_fd_pr__pfet_01v8 w=0.42 l=0.6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ in the pair's well; holds an off unit at VGS = 0
.ends drato_core_sw

.subckt drato_core VDD VSS VRES VRING PG TC4 TC3 TC2 TC1 TC0 INR INF O1 DL
* mirror: diode Md one unit, M1 = M2 = 4 units (k = 4), OTA tail one unit
xmd PG PG VDD drato_core_mu $ diode: branch current is 4 x its current
xm1_0 VRES PG VDD drato_core_mu $ M1, unit 1 of 4
xm1_1 VRES PG VDD drato_core_mu $ M1, unit 2 of 4
xm1_2 VRES PG VDD drato_core_mu $ M1, unit 3 of 4
xm1_3 VRES PG VDD drato_core_mu $ M1, unit 4 of 4
xm2_0 VRING PG VDD drato_core_mu $ M2, unit 1 of 4
xm2_1 VRING PG VDD drato_core_mu $ M2, unit 2 of 4
xm2_2 VRING PG VDD drato_core_mu $ M2, unit 3 of 4
xm2_3 VRING PG VDD drato_core_mu $ M2, unit 4 of 4
xmt ts PG VDD drato_core_mu $ tail, I/4: the OTA's bias follows the branch current

* input pair, one n-well on the common source ts: VRES side one unit; VRING side a base unit and
* 1, 2, 4, 8, 16 switched units, so Vos = n*UT*ln(1 + TC)
xpa O1 INR ts drato_core_iu $ VRES side
xpb DL INF ts drato_core_iu $ VRING side, base unit
xa0_0 DL g0 ts drato_core_iu $ TC0, unit 1 of 1
xa1_0 DL g1 ts drato_core_iu $ TC1, unit 1 of 2
xa1_1 DL g1 ts drato_core_iu $ TC1, unit 2 of 2
xa2_0 DL g2 ts drato_core_iu $ TC2, unit 1 of 4
xa2_1 DL g2 ts drato_core_iu $ TC2, unit 2 of 4
xa2_2 DL g2 ts drato_core_iu $ TC2, unit 3 of 4
xa2_3 DL g2 ts drato_core_iu $ TC2, unit 4 of 4
xa3_0 DL g3 ts drato_core_iu $ TC3, unit 1 of 8
xa3_1 DL g3 ts drato_core_iu $ TC3, unit 2 of 8
xa3_2 DL g3 ts drato_core_iu $ TC3, unit 3 of 8
xa3_3 DL g3 ts drato_core_iu $ TC3, unit 4 of 8
xa3_4 DL g3 ts drato_core_iu $ TC3, unit 5 of 8
xa3_5 DL g3 ts drato_core_iu $ TC3, unit 6 of 8
xa3_6 DL g3 ts drato_core_iu $ TC3, unit 7 of 8
xa3_7 DL g3 ts drato_core_iu $ TC3, unit 8 of 8
xa4_0 DL g4 ts drato_core_iu $ TC4, unit 1 of 16
xa4_1 DL g4 ts drato_core_iu $ TC4, unit 2 of 16
xa4_2 DL g4 ts drato_core_iu $ TC4, unit 3 of 16
xa4_3 DL g4 ts drato_core_iu $ TC4, unit 4 of 16
xa4_4 DL g4 ts drato_core_iu $ TC4, unit 5 of 16
xa4_5 DL g4 ts drato_core_iu $ TC4, unit 6 of 16
xa4_6 DL g4 ts drato_core_iu $ TC4, unit 7 of 16
xa4_7 DL g4 ts drato_core_iu $ TC4, unit 8 of 16
xa4_8 DL g4 ts drato_core_iu $ TC4, unit 9 of 16
xa4_9 DL g4 ts drato_core_iu $ TC4, unit 10 of 16
xa4_10 DL g4 ts drato_core_iu $ TC4, unit 11 of 16
xa4_11 DL g4 ts drato_core_iu $ TC4, unit 12 of 16
xa4_12 DL g4 ts drato_core_iu $ TC4, unit 13 of 16
xa4_13 DL g4 ts drato_core_iu $ TC4, unit 14 of 16
xa4_14 DL g4 ts drato_core_iu $ TC4, unit 15 of 16
xa4_15 DL g4 ts drato_core_iu $ TC4, unit 16 of 16
xs0 g0 TC0 INF ts VSS drato_core_sw $ TC0 gate switches
xs1 g1 TC1 INF ts VSS drato_core_sw $ TC1 gate switches
xs2 g2 TC2 INF ts VSS drato_core_sw $ TC2 gate switches
xs3 g3 TC3 INF ts VSS drato_core_sw $ TC3 gate switches
xs4 g4 TC4 INF ts VSS drato_core_sw $ TC4 gate switches

* load mirror: diode on the VRING side, output O1 on the VRES side
xnl1 DL DL VSS drato_core_lu $ diode
xnl2 O1 DL VSS drato_core_lu $ output

* second stage: two load units sink the tail current, the diode's current, at balance
xn2a PG O1 VSS drato_core_lu $ half of the second stage
xn2b PG O1 VSS drato_core_lu $ other half

* wire estimates
cw_pg PG VSS 10f
cw_ts ts VSS 10f
cw_o1 O1 VSS 3f
cw_dl DL VSS 5f
cw_vres VRES VSS 5f
cw_vring VRING VSS 5f
.ends drato_core

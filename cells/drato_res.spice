* DRATO resistor string: range tap and frequency trim

* Unit lengths of res_xhigh_po_0p35: R = 7374.5 ohm/um * (l - 0.0592) + 220 ohm of heads
* R_min (FT = 0) = 27.0 MOhm, LSB = 1.75% of R_min = 0.4725 MOhm, span R(63)/R(0) = 2.10, default FT = 25
* gives 38.8 MOhm. The corners' trims need 27.9 MOhm at ss_cold (TC 31: 32.0 kHz at FT 0 with the first
* string) to 56.2 MOhm at ff_hot (TC 4: 33.2 kHz at the first string's 54.2 MOhm), a span of 2.02; the
* largest step, 1.75% at FT 0, leaves a trim within 0.9% of 32 kHz (docs/failures.md, FT reach)
* Every segment is split 1:3.06 across the range tap, so the tap is at R/4.06 at every FT code: the loop
* gives the high range 0.9% (ff_hot) to 2.3% (ss_cold) less than the string's ratio, since the offset
* rises with the current (osc bench, docs/failures.md, range ratio attempt 3), and 4.06 centres the
* range ratio on 4 over the corners. Each segment's total, and so the low range and FT, is unchanged.

* Trim switch: NMOS, gate high shorts the segment. Off, its source is 0.39 VRES or more above VSS (low range)
* and it spans its own segment only: channel and junctions leak <= 0.02% of the branch current (ff, 70 C)
.subckt drato_res_switch a b gate vss
xm a gate b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends drato_res_switch

* Gate inverter of one FT bit: long channels for low leakage, static otherwise
.subckt drato_res_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends drato_res_inv

.subckt drato_res VDD VSS VRES RANGE FT5 FT4 FT3 FT2 FT1 FT0
* gate drive: a high FT bit opens its switches and puts its segment in the string
xi5 FT5 g5 VDD VSS drato_res_inv
xi4 FT4 g4 VDD VSS drato_res_inv
xi3 FT3 g3 VDD VSS drato_res_inv
xi2 FT2 g2 VDD VSS drato_res_inv
xi1 FT1 g1 VDD VSS drato_res_inv
xi0 FT0 g0 VDD VSS drato_res_inv

* upper parts of the FT segments: 32, 16, 8, 4, 2, 1 LSB / 4.06
xu5 VRES u4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=505.03
xsu5 VRES u4 g5 VSS drato_res_switch
xu4 u4 u3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=252.53
xsu4 u4 u3 g4 VSS drato_res_switch
xu3 u3 u2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=126.28
xsu3 u3 u2 g3 VSS drato_res_switch
xu2 u2 u1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=63.15
xsu2 u2 u1 g2 VSS drato_res_switch
xu1 u1 u0 VSS sky130_fd_pr__res_xhigh_po_0p35 l=31.59
xsu1 u1 u0 g1 VSS drato_res_switch
xu0 u0 uf VSS sky130_fd_pr__res_xhigh_po_0p35 l=15.81
xsu0 u0 uf g0 VSS drato_res_switch

* fixed upper part, R_min / 4.06 less the 38 kOhm (5.2 um) that takes back the range switch
xuf uf tap VSS sky130_fd_pr__res_xhigh_po_0p35 l=896.33

* lower parts of the FT segments, three units each: (1 - 1/4.06) of the segment
xl5a tap l5a VSS sky130_fd_pr__res_xhigh_po_0p35 l=515.13
xl5b l5a l5b VSS sky130_fd_pr__res_xhigh_po_0p35 l=515.13
xl5c l5b l4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=515.13
xsl5 tap l4 g5 VSS drato_res_switch
xl4a l4 l4a VSS sky130_fd_pr__res_xhigh_po_0p35 l=257.58
xl4b l4a l4b VSS sky130_fd_pr__res_xhigh_po_0p35 l=257.58
xl4c l4b l3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=257.58
xsl4 l4 l3 g4 VSS drato_res_switch
xl3a l3 l3a VSS sky130_fd_pr__res_xhigh_po_0p35 l=128.80
xl3b l3a l3b VSS sky130_fd_pr__res_xhigh_po_0p35 l=128.80
xl3c l3b l2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=128.80
xsl3 l3 l2 g3 VSS drato_res_switch
xl2a l2 l2a VSS sky130_fd_pr__res_xhigh_po_0p35 l=64.42
xl2b l2a l2b VSS sky130_fd_pr__res_xhigh_po_0p35 l=64.42
xl2c l2b l1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=64.42
xsl2 l2 l1 g2 VSS drato_res_switch
xl1a l1 l1a VSS sky130_fd_pr__res_xhigh_po_0p35 l=32.22
xl1b l1a l1b VSS sky130_fd_pr__res_xhigh_po_0p35 l=32.22
xl1c l1b l0 VSS sky130_fd_pr__res_xhigh_po_0p35 l=32.22
xsl1 l1 l0 g1 VSS drato_res_switch
xl0a l0 l0a VSS sky130_fd_pr__res_xhigh_po_0p35 l=16.13
xl0b l0a l0b VSS sky130_fd_pr__res_xhigh_po_0p35 l=16.13
xl0c l0b lf VSS sky130_fd_pr__res_xhigh_po_0p35 l=16.13
xsl0 l0 lf g0 VSS drato_res_switch

* fixed lower part, three units
xlfa lf lfa VSS sky130_fd_pr__res_xhigh_po_0p35 l=919.58
xlfb lfa lfb VSS sky130_fd_pr__res_xhigh_po_0p35 l=919.58
xlfc lfb VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=919.58

* range switch: RANGE high grounds the tap (128 kHz). Two long devices in series: off in the low range with
* 0.75 VRES across, the stack leaks 0.03% of the branch current at ff, 70 C, VRES 0.15 V (benches/leak.sp);
* on, their 20 kOhm is 0.15% of R/4
xr1 tap RANGE rmid VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xr2 rmid RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire estimates
cw1 VRES VSS 5f
cw2 tap VSS 5f
.ends drato_res

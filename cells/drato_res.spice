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

* Trim switch: NMOS, gate high shorts the segment. Its on-resistance follows VDD - VT at its own level, so
* every switch sits low in the string: at ss, 0 C, three fingers of 0.42/0.15 um read 2.5 and 1.2 kOhm at
* 1.62 and 1.98 V with the source at 0.47 V, and 5.8 and 1.5 kOhm at 0.6 V. Fingers of 0.42 um keep the
* kit's model bin of the rest of the design: one 1 um device (its own bin) landed resumed drift runs on a
* false state of the string (docs/failures.md). Off, an upper switch's source is 0.75 VRES or more above
* VSS in the low range and a lower one's 0.24 VRES or more; in the high range the upper ones sit near VSS,
* where the branch current is four times larger
.subckt drato_res_switch a b gate vss
xm a gate b vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=3 ad=0.2436 as=0.2436 pd=1.58 ps=1.58
.ends drato_res_switch

* Gate inverter of one FT bit: long channels for low leakage, static otherwise
.subckt drato_res_inv in out vdd vss
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends drato_res_inv

* Order, top to bottom: the fixed upper part, the FT segments' upper parts, the tap, one unit of the fixed
* lower part, the FT segments' lower parts, two units of the fixed lower part. The upper switches sit at
* 0.75 VRES or more only in the low range, where R is four times larger, and near VSS in the high range;
* the lower ones between 0.24 and 0.6 VRES. Largest segments first, so that an on switch seldom sits above
* a long segment that is in. The string alone at ss, 0 C, VRES 0.62 V changes by 350 / 250 ppm/V (low /
* high range) at FT 25 and by 950 / 470 ppm/V at FT 0 from 1.62 to 1.98 V (docs/failures.md, line
* sensitivity, high range)
.subckt drato_res VDD VSS VRES RANGE FT5 FT4 FT3 FT2 FT1 FT0
* gate drive: a high FT bit opens its switches and puts its segment in the string
xi5 FT5 g5 VDD VSS drato_res_inv
xi4 FT4 g4 VDD VSS drato_res_inv
xi3 FT3 g3 VDD VSS drato_res_inv
xi2 FT2 g2 VDD VSS drato_res_inv
xi1 FT1 g1 VDD VSS drato_res_inv
xi0 FT0 g0 VDD VSS drato_res_inv

* fixed upper part: 2.7 um short of R_min / 4.06, which centres the tap bench's ratio on 4.06
xuf VRES uf VSS sky130_fd_pr__res_xhigh_po_0p35 l=899.03

* upper parts of the FT segments: 32, 16, 8, 4, 2, 1 LSB / 4.06
xu5 uf u4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=505.03
xsu5 uf u4 g5 VSS drato_res_switch
xu4 u4 u3 VSS sky130_fd_pr__res_xhigh_po_0p35 l=252.53
xsu4 u4 u3 g4 VSS drato_res_switch
xu3 u3 u2 VSS sky130_fd_pr__res_xhigh_po_0p35 l=126.28
xsu3 u3 u2 g3 VSS drato_res_switch
xu2 u2 u1 VSS sky130_fd_pr__res_xhigh_po_0p35 l=63.15
xsu2 u2 u1 g2 VSS drato_res_switch
xu1 u1 u0 VSS sky130_fd_pr__res_xhigh_po_0p35 l=31.59
xsu1 u1 u0 g1 VSS drato_res_switch
xu0 u0 tap VSS sky130_fd_pr__res_xhigh_po_0p35 l=15.81
xsu0 u0 tap g0 VSS drato_res_switch

* fixed lower part, first of three units
xlfa tap lf VSS sky130_fd_pr__res_xhigh_po_0p35 l=918.68

* lower parts of the FT segments, three units each: (1 - 1/4.06) of the segment
xl5a lf l5a VSS sky130_fd_pr__res_xhigh_po_0p35 l=515.13
xl5b l5a l5b VSS sky130_fd_pr__res_xhigh_po_0p35 l=515.13
xl5c l5b l4 VSS sky130_fd_pr__res_xhigh_po_0p35 l=515.13
xsl5 lf l4 g5 VSS drato_res_switch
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
xl0c l0b lb VSS sky130_fd_pr__res_xhigh_po_0p35 l=16.13
xsl0 l0 lb g0 VSS drato_res_switch

* fixed lower part, last two units: they hold the lower switches' sources above VSS
xlfb lb lfb VSS sky130_fd_pr__res_xhigh_po_0p35 l=918.68
xlfc lfb VSS VSS sky130_fd_pr__res_xhigh_po_0p35 l=918.68

* range switch: RANGE high grounds the tap (128 kHz). Two short devices in series, three 0.42 um fingers
* each: the kit's L = 1 um device leaks more than L = 0.15 um (1.24 against 0.45 pA at 0.42 um, ff, 70 C,
* 0.11 V), so short ones cost no leakage and give a tenth of the resistance. On, 1.9 and 1.6 kOhm at 1.62
* and 1.98 V (ss, 0 C). Off in the low range with 0.75 VRES across, the worst off switch of the string
* leaks 0.018% of the branch current at ff, 70 C, VRES 0.15 V (benches/leak.sp)
xr1 tap RANGE rmid VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=3 ad=0.2436 as=0.2436 pd=1.58 ps=1.58
xr2 rmid RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 nf=3 ad=0.2436 as=0.2436 pd=1.58 ps=1.58

* wire estimates
cw1 VRES VSS 5f
cw2 tap VSS 5f
.ends drato_res

* DRATO core compensation, precharge and input ripple filters

* Precharge of o1 on a supply ramp. o1 is charged only by the OTA's nA output, and 8.4 pF x 0.42 V
* would take 2.5 ms from 0 V. While PS is high, xcm couples the compensation node oc to VDD, so oc and
* o1 sit at about 0.32 x VDD after a ramp. The VRING-side current (mirrored from dl) pulls PS down once the
* OTA works; then xcm sits from VDD to VSS and oc no longer sees the supply. Once PSB rises, xl latches
* PS at VSS, so xs1 is off before the slow xs2 grounds pm: a half-open xs1 emptied oc into pm (R-5).
.subckt drato_comp_pre vdd vss oc dl
xcm vdd pm sky130_fd_pr__cap_mim_m3_1 w=57 l=57 $ 6.5 pF against oc's 8.4 pF: oc and o1 at about 0.32 x VDD after a ramp
xs1 oc ps pm vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ passes the ramp's 1 uA; long: off, it leaks < 1 pA from oc
xs2 pm psb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds pm at VSS after start; long: takes us, xs1 is off in ns
xl ps psb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ latch: PS to VSS at once when PSB rises
xip psb ps vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: small crowbar while PS falls
xin psb ps vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long: small crowbar while PS falls
xcp vdd ps sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF: PS at 0.8 x VDD on a ramp
xpd ps dl vss vss sky130_fd_pr__nfet_01v8 w=1.2 l=16 ad=0.348 as=0.348 pd=2.98 ps=2.98 $ load unit: the VRING-side current ends the precharge
cw_ps ps vss 2f
cw_pm pm vss 5f
.ends drato_comp_pre

.subckt drato_comp VDD VSS VRES VRING INR INF O1 DL RANGE
* dominant pole on o1: 8.4 pF of MOS capacitors behind 1.9 MOhm, whose zero (10 kHz) takes back
* the phase of VRING's pole (ring resistance 6-9 MOhm, 4 pF). Six units, not twelve: after a ramp the
* OTA's output recovers from 0 V at its adaptive tail's few nA, and half the capacitance halves that
* time (averaged-ring loop runs: no overshoot after a one-LSB FT step at tt, ss_cold, ff_hot).
* The zero resistor follows the range: above the zero the loop's gain is gm x Rz x (M1's gm x R), and
* every gm is four times larger in the high range. With 1.9 MOhm in both ranges the drawn core's O1
* (250 fF of wiring) left the high range in a limit cycle at ss, 0 C (4% of period); 1.0 MOhm in both
* ranges rang in the low range there, 1.4 MOhm in both still cycled by 0.6% in the high range
* (docs/failures.md). So RANGE shorts half of it: 1.9 MOhm low, 0.95 MOhm high.
xrz1 O1 rzm VSS sky130_fd_pr__res_xhigh_po_0p35 l=130 $ 0.95 MOhm, both ranges
xrz2 rzm oc VSS sky130_fd_pr__res_xhigh_po_0p35 l=130 $ 0.95 MOhm, low range only
xsz rzm RANGE oc VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on: tens of kOhm at VGS 1.1 V; off, no DC across it, and its junctions' fA reach O1 only through Rz
xcs0 VSS oc VSS VSS sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.4 pF in accumulation, own well on VSS
xcs1 VSS oc VSS VSS sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.4 pF in accumulation, own well on VSS
xcs2 VSS oc VSS VSS sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.4 pF in accumulation, own well on VSS
xcs3 VSS oc VSS VSS sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.4 pF in accumulation, own well on VSS
xcs4 VSS oc VSS VSS sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.4 pF in accumulation, own well on VSS
xcs5 VSS oc VSS VSS sky130_fd_pr__pfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 1.4 pF in accumulation, own well on VSS
xpre VDD VSS oc DL drato_comp_pre $ O1 near its working level after a supply ramp

* ripple filters at the input gates, equal on both sides (200 kHz)
xrr VRES INR VSS sky130_fd_pr__res_xhigh_po_0p35 l=680 $ 5 MOhm, isolates VRES's pole from the cap
xrg VRING INF VSS sky130_fd_pr__res_xhigh_po_0p35 l=680 $ 5 MOhm
xcr INR VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF
xcg INF VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF

* wire estimates
cw_oc oc VSS 5f
cw_inr INR VSS 3f
cw_inf INF VSS 5f
.ends drato_comp

* DRATO ring: five current-starved stages on VRING, MIM-timed, banked 1 + 3 by RANGE

* One current unit of a stage: a long header and a long footer, gates static
.subckt drato_ring_unit sp sn vring vss hg fg fe
* header: low-VT PMOS, gate at VSS (on) or VRING (off), so its gate charge stays on VRING's side;
* L = 16 um passes about 10 nA at VRING = 0.6 V, a leg's share at 32 kHz
xh sp hg vring vring sky130_fd_pr__pfet_01v8_lvt w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* footer: low-VT NMOS, gate always at VRING, three of L = 17 um in series (the models bin L up to 20 um)
* to match the header; its drain switch (gate 0 or 1.8 V) banks it, so its channel stays inverted in
* both ranges and no gate charge moves on a RANGE edge
xf1 fd fg f1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf2 f1 fg f2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf3 f2 fg vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=17 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfs sn fe fd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends drato_ring_unit

* One leg: a short inverter on its own unit. Each stage has four legs whose gates and drains are always
* joined and whose units are banked, so in either range every working leg carries the same current and
* trips at the same input: VRING and the swing that times a stage are the same in both ranges
.subckt drato_ring_leg in out vring vss hg fe
* pull-up switch: low-VT, the only PMOS that passes 40 nA at 0.45-0.7 V; L = 1 um, since at 0.35 um its
* off current (10 nA at 70 C) rivals the ring's own
xp out in sp vring sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down switch: standard VT, minimum size, off current below 1 pA
xn out in sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu sp sn vring vss hg vring fe drato_ring_unit
.ends drato_ring_leg

* One stage: leg 0 always on, legs 1-3 by RANGE, and the timing MIM
.subckt drato_ring_stage in out vring vss hgb rangeh vdd
xl0 in out vring vss vss vdd drato_ring_leg
xl1 in out vring vss hgb rangeh drato_ring_leg
xl2 in out vring vss hgb rangeh drato_ring_leg
xl3 in out vring vss hgb rangeh drato_ring_leg
* 7 um square MIM: 102 fF (measured), about 90% of the stage's charge per cycle
xc out vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
* wire estimate
cw out vss 1.5f
.ends drato_ring_stage

.subckt drato_ring VDD VSS VRING RANGE OUT OUTB
* header gate line of the banked units: VSS in the high range, VRING in the low range
xgp hgb RANGE VRING VRING sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn hgb RANGE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xs1 n1 n2 VRING VSS hgb RANGE VDD drato_ring_stage
xs2 n2 n3 VRING VSS hgb RANGE VDD drato_ring_stage
xs3 n3 n4 VRING VSS hgb RANGE VDD drato_ring_stage
xs4 n4 n5 VRING VSS hgb RANGE VDD drato_ring_stage
xs5 n5 n1 VRING VSS hgb RANGE VDD drato_ring_stage

* output buffer: the first inverter, which sees the ring's slow edge, starved by four units banked like a
* stage's, so its crowbar charge per cycle is the same in both ranges; the second plain (its input is fast)
* PMOS of both inverters: two of L = 1 um in series, whose off current (a DC load on VRING the same in
* both ranges, so a charge per cycle four times larger in the low range) is several times below one's
xbp1 OUTB n1 bm VRING sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp1b bm n1 bp VRING sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn1 OUTB n1 bn VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbu0 bp bn VRING VSS VSS VRING VDD drato_ring_unit
xbu1 bp bn VRING VSS hgb VRING RANGE drato_ring_unit
xbu2 bp bn VRING VSS hgb VRING RANGE drato_ring_unit
xbu3 bp bn VRING VSS hgb VRING RANGE drato_ring_unit
xbp2 OUT OUTB bm2 VRING sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2b bm2 OUTB VRING VRING sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn2 OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VRING decap: 4 pF of MIM, against a stage's 60 fC per edge
xcd1 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcd2 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcd3 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcd4 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* wire estimates
cw1 n1 VSS 1.5f
cw2 OUT VSS 1.5f
cw3 OUTB VSS 1.5f
cw4 hgb VSS 3f
.ends drato_ring

* DRATO ring: five current-starved stages on VRING, MIM-timed, banked 1 + 3 by RANGE

* One current unit of a stage: a long header and a long footer, gates static
.subckt drato_ring_unit sp sn vring vss hg fg fe
* header: low-VT PMOS, gate at VSS (on) or VRING (off), so its gate charge stays on VRING's side;
* L = 10 um passes a leg's share at 32 kHz with VRING near 0.65 V at tt (0.81 V ss, 0 C; 0.46 V ff, 70 C):
* the high-VT switch below trips later than a low-VT one, and a 16 um header put VRING at 0.84 V (ss, 0 C)
xh sp hg vring vring sky130_fd_pr__pfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* footer: low-VT NMOS, gate always at VRING, three of L = 11 um in series (the models bin L up to 20 um)
* to match the header; its drain switch (gate 0 or 1.8 V) banks it, so its channel stays inverted in
* both ranges and no gate charge moves on a RANGE edge
xf1 fd fg f1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf2 f1 fg f2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xf3 f2 fg vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=11 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xfs sn fe fd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends drato_ring_unit

* One leg: a short inverter on its own unit. Each stage has four legs whose gates and drains are always
* joined and whose units are banked, so in either range every working leg carries the same current and
* trips at the same input: VRING and the swing that times a stage are the same in both ranges
.subckt drato_ring_leg in out vring vss hg fe
* pull-up switch: high-VT, 1/0.15 um. Off at VSG = 0 it leaks 2 pA a 0.42 um of width at ff, 70 C,
* where the low-VT 0.42/1 um of attempt 1 leaked 0.73 nA into an output held low (a third of the charge
* per cycle at ff, 70 C); it still passes a leg's current at ss, 0 C. Gate area 0.15 um2, less than 0.42
xp out in sp vring sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* pull-down switch: low-VT, minimum size, so its trip sits low enough to meet the high-VT pull-up's
* (with a standard-VT one VRING rose about 20 mV more at ff, 0 C); off current 20 pA at ff, 70 C
xn out in sn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xu sp sn vring vss hg vring fe drato_ring_unit
.ends drato_ring_leg

* One stage: leg 0 always on, legs 1-3 by RANGE, and the timing MIM
.subckt drato_ring_stage in out vring vss hgb rangeh vdd
xl0 in out vring vss vss vdd drato_ring_leg
xl1 in out vring vss hgb rangeh drato_ring_leg
xl2 in out vring vss hgb rangeh drato_ring_leg
xl3 in out vring vss hgb rangeh drato_ring_leg
* 7 um square MIM: 102 fF (measured), about 88% of the stage's charge per cycle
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

* output buffer: two plain inverters with a dead band, high-VT PMOS and standard NMOS of minimum size.
* The PMOS conducts below about VRING - 0.35 V and the NMOS above about 0.35 V at every corner, so the
* slow edge of n1 passes with no crowbar current, and the buffer's charge per cycle is its load's, the
* same in both ranges. It replaces attempt 1's starved, banked buffer, whose low-VT pull-ups leaked and
* which drew 22 fC a cycle (7%) at ff, 70 C
xbp1 OUTB n1 VRING VRING sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn1 OUTB n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2 OUT OUTB VRING VRING sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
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

* DRATO ring: five current-starved stages on VRING

* One leg: inverter with its source switches; the switch of the fixed leg is held on
.subckt drato_ring_leg in out vring vss en
* top and bottom switches: NMOS, so VRING (0.5 V) sees a 1.3 V overdrive from a 1.8 V gate
xst sp en vring vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsb sn en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-up: low-VT, long, so one leg runs 32 kHz at VRING = 0.5 V with 60 fF; well on VRING, not VDD
xp out in sp vring sky130_fd_pr__pfet_01v8_lvt w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pull-down: standard VT, matched in strength to the pull-up at 0.5 V
xn out in sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends drato_ring_leg

* One stage: four equal legs, three switched by RANGE, and the timing capacitor
.subckt drato_ring_stage in out vring vdd vss range
x0 in out vring vss vdd drato_ring_leg
x1 in out vring vss range drato_ring_leg
x2 in out vring vss range drato_ring_leg
x3 in out vring vss range drato_ring_leg
* 5.3 um square MIM: about 60 fF with its fringe
xc out vss sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
* wire estimate
cw out vss 2f
.ends drato_ring_stage

.subckt drato_ring VDD VSS VRING RANGE OUT OUTB
xs1 n1 n2 VRING VDD VSS RANGE drato_ring_stage
xs2 n2 n3 VRING VDD VSS RANGE drato_ring_stage
xs3 n3 n4 VRING VDD VSS RANGE drato_ring_stage
xs4 n4 n5 VRING VDD VSS RANGE drato_ring_stage
xs5 n5 n1 VRING VDD VSS RANGE drato_ring_stage

* output buffer on VRING: two inverters three times as strong as a leg, so that their crowbar current
* during the ring's slow edges stays a small part of the ring's charge per cycle
xbp1 OUTB n1 VRING VRING sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn1 OUTB n1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbp2 OUT OUTB VRING VRING sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbn2 OUT OUTB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* VRING decap: 4 pF of MIM holds the ripple of one stage's 30 fC below 10 mV
xcd1 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcd2 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcd3 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcd4 VRING VSS sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* wire estimates
cw1 n1 VSS 3f
cw2 OUT VSS 2f
cw3 OUTB VSS 2f
.ends drato_ring

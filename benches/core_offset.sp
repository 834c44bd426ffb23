DRATO core alone: OTA input offset at TC 16, the mirror fed from a 2.5 nA current source

.include ../cells/drato_core.spice

* bias: one mirror unit as a diode on 2.5 nA, the diode Md's current in the low range (10 nA a branch);
* PG copies its gate, so the tail carries 4 x 2.5 nA whatever the second-stage unit sinks
vdd vdd 0 {vdd}
xrep pgr pgr vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
ib pgr 0 2.5n
epg pg 0 pgr 0 1

* TC 16: TC4 high, the others low
vtc4 tc4 0 {vdd}
vtc3 tc3 0 0
vtc2 tc2 0 0
vtc1 tc1 0 0
vtc0 tc0 0 0

* inputs: VRES held at its working level, VRING swept; each input straight to its gate (no filters).
* O1 is held at DL's level, so the load mirror's units see equal drain voltages; vo1 then carries the
* VRES side's current minus three times the VRING side's: zero where VRING - VRES is the offset
vres vres 0 0.33
vring vring 0 0.5
eo1 o1x 0 dl 0 1
vo1 o1 o1x 0
xdut vdd 0 vres vring pg tc4 tc3 tc2 tc1 tc0 vres vring o1 dl drato_core

.control
set num_threads=1
* DC iteration limits above the default 100/50: with them the extracted core's points need no gmin stepping
option itl1=400 itl2=400
* 3 mV steps over the offsets of every corner (schematic 159 to 189 mV): linear interpolation over 3 mV of
* an exponential in n UT (about 35 mV) is within 0.05 mV
dc vring 0.46 0.60 3m
meas dc vring_x when i(vo1)=0
let vos_mv = (vring_x - 0.33)*1000
print vos_mv
.endc
.end

DRATO loop settling after a one-LSB FT step, the ring stood in for by a diode

.include ../cells/drato_core.spice
.include ../cells/drato_comp.spice
.include ../cells/drato_res.spice
.include drive.inc

* the loop of the offset bench at TC 16 and FT 25, low range; FT steps to 24 at 3 ms
vdd vdd 0 {vdd}
.ic v(vres)=0.33 v(vring)=0.5 v(pg)={vdd-0.8} v(o1)=0.35
* the string's inner nodes near their low-range levels at VRES = 0.33 V (benches/offset.sp)
.nodeset v(xres.tap)=0.25 v(xres.lf)=0.17 v(xres.uf)=0.30
xcodes vdd 0 tc4 tc3 tc2 tc1 tc0 ft5 ft4 ft3 ft2 ft1 ft0 drato_codes tc=16 ft=25
xdut vdd 0 vres vring pg tc4 tc3 tc2 tc1 tc0 inr inf o1 dl drato_core
xcomp vdd 0 vres vring inr inf o1 dl 0 drato_comp
xres vdd 0 vres 0 ft5 ft4 ft3 ft2 ft1 ft0 drato_res
xstart vdd 0 pg drato_start
xring vring vring 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
* the supply's level from a first short run
tran 1u 2u
let vsup = v(vdd)[length(v(vdd)) - 1]
set vsupply = "$&vsup"
destroy all
* FT0's driver input goes high at 3 ms: FT0 low, one LSB less R
alter @v.xcodes.vft0[pulse] = [ 0 $vsupply 3m 1u 1u 10 20 ]
tran 2u 5m 0 10u
* time constant: the branch current VRES/R reaches 63% of its step
meas tran v0 avg v(vres) from=2.8m to=3m
meas tran v1 avg v(vres) from=4.8m to=5m
let vtau = v0 + 0.632*(v1 - v0)
meas tran tcross when v(vres)=vtau cross=last
let tau_s = tcross - 3m
print v0 v1 tau_s
.endc
.end

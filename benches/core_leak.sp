DRATO core: junction leakage of the TC array and the load on DL and O1, as a shift of Vos

.include ../cells/drato_core.spice
.include ../cells/drato_comp.spice
.include ../cells/drato_res.spice
.include drive.inc

.param tc_default=16

* loop: core, filters, start-up and the real string at the default FT, low range; the ring is stood
* in for by a diode-connected NMOS (about 0.5 V at 7 nA, tt), which, like the ring, sets VRING from the
* current. The run starts from a working point solved with these four nodes held near their levels
* (a string solved freely at DC can settle at a false VRES of volts), then lets the loop settle.
vdd vdd 0 {vdd}
.ic v(vres)=0.33 v(vring)=0.5 v(pg)={vdd-0.8} v(o1)=0.35
xcodes vdd 0 tc4 tc3 tc2 tc1 tc0 ft5 ft4 ft3 ft2 ft1 ft0 drato_codes tc={tc_default} ft=25
xdut vdd 0 vres vring pg tc4 tc3 tc2 tc1 tc0 inr inf o1 dl drato_core
xcomp vdd 0 vres vring inr inf o1 dl 0 drato_comp
xres vdd 0 vres 0 ft5 ft4 ft3 ft2 ft1 ft0 drato_res
xstart vdd 0 pg drato_start
xring vring vring 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

.control
set num_threads=1
* the loop's working point (as in the offset bench)
tran 2u 3m 0 20u
* junction currents into DL and O1 (gmin included), device by device: the array's PMOS drains on
* the well at ts bring current in, the NMOS load's drains take it out
let leak_dl = abs(@m.xdut.xpb.msky130_fd_pr__pfet_01v8[ibd])
let leak_dl = leak_dl + abs(@m.xdut.xb0.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xdut.xb1.msky130_fd_pr__pfet_01v8[ibd])
let leak_dl = leak_dl + abs(@m.xdut.xb2.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xdut.xb3.msky130_fd_pr__pfet_01v8[ibd])
let leak_dl = leak_dl + abs(@m.xdut.xb4.msky130_fd_pr__pfet_01v8[ibd]) - abs(@m.xdut.xnl.xm.msky130_fd_pr__nfet_01v8[ibd])
let leak_o1 = abs(@m.xdut.xpa.msky130_fd_pr__pfet_01v8[ibd])
let leak_o1 = leak_o1 + abs(@m.xdut.xa0.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xdut.xa1.msky130_fd_pr__pfet_01v8[ibd])
let leak_o1 = leak_o1 + abs(@m.xdut.xa2.msky130_fd_pr__pfet_01v8[ibd]) + abs(@m.xdut.xa3.msky130_fd_pr__pfet_01v8[ibd])
let leak_o1 = leak_o1 + abs(@m.xdut.xa4.msky130_fd_pr__pfet_01v8[ibd])
let i = 0
while i < 3
  let leak_o1 = leak_o1 - abs(@m.xdut.xno_{$&i}.xm.msky130_fd_pr__nfet_01v8[ibd])
  let i = i + 1
end
* the VRING side's current is the diode's; the VRES side's is 3 times that at balance
let i_b = abs(@m.xdut.xnl.xm.msky130_fd_pr__nfet_01v8[id])
let i_a = 3*i_b
let n = length(time)
let vos_loop_mv = (v(vring)[n-1] - v(vres)[n-1])*1000
* n UT from the working point: Vos = n UT ln(3 x 36 x (15 + 16)/(15 + 15)) at the default code 16
let nut_mv = vos_loop_mv/ln(108*31/30)
let leak_dl_pa = leak_dl*1e12
let leak_o1_pa = leak_o1*1e12
let i_b_na = i_b*1e9
* shift of Vos: n UT times the leakage's share of the current on each side
let leak_mv = nut_mv*(leak_dl/i_b - leak_o1/i_a)
print vos_loop_mv nut_mv i_b_na leak_dl_pa leak_o1_pa leak_mv
.endc
.end

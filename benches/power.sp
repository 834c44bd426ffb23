DRATO power, high range, level shifter on its own supply

.include ../cells/drato_core.spice
.include ../cells/drato_comp.spice
.include ../cells/drato_res.spice
.include ../cells/drato_start.spice
.include ../cells/drato_ring.spice
.include ../cells/drato_ls.spice
.include drive.inc

* the blocks of drato_top, with the level shifter fed apart so that its share is printed
vdd vdd 0 pwl(0 0 10u {vdd})
vls vddls 0 pwl(0 0 10u {vdd})
vload vddl 0 pwl(0 0 10u {vdd})

xcodes vdd 0 tc4 tc3 tc2 tc1 tc0 ft5 ft4 ft3 ft2 ft1 ft0 drato_codes tc=16 ft=25
xrange 0 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

xcore vdd 0 vres vring pg tc4 tc3 tc2 tc1 tc0 inr inf o1 dl drato_core
xcomp vdd 0 vres vring inr inf o1 dl range drato_comp
xres vdd 0 vres range ft5 ft4 ft3 ft2 ft1 ft0 drato_res
xstart vdd 0 pg drato_start
xring vdd 0 vring range out outb drato_ring
xls vddls 0 vring out outb clk drato_ls
xload clk vddl 0 drato_clk_load

.save v(clk) v(vdd) i(vdd) i(vls)
.tran 0.1u 3.2m 0 0.1u

* whole periods: 200 high-range periods after 1.5 ms of settling
.control
run
meas tran t1 when v(clk)=0.9 rise=1 td=1.5m
meas tran t2 when v(clk)=0.9 rise=201 td=1.5m
meas tran q_core integ i(vdd) from=t1 to=t2
meas tran q_ls integ i(vls) from=t1 to=t2
meas tran v_supply avg v(vdd) from=t1 to=t2
let f_high_khz=200/(t2-t1)/1k
let p_core_nw=-q_core/(t2-t1)*v_supply*1e9
let p_ls_nw=-q_ls/(t2-t1)*v_supply*1e9
let p_high_nw=p_core_nw+p_ls_nw
print f_high_khz p_core_nw p_ls_nw p_high_nw
.endc
.end

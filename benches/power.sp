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
* 0.1 us steps at most, 77 a high-range period: 0.2 us saves only 2% of the steps, the edges set the rest
.tran 0.1u 1.1m 0 0.1u

* 50 high-range periods after 0.6 ms: at tt the loop settles within 0.3 ms of the ramp (power within
* 0.01% of its final value), and 50 periods read the power of 200 within 0.01%; tstop leaves room for
* a frequency 20% lower. The window's two halves of 25 periods must agree within 200 ppm in frequency
* and 0.1% in power (they scatter by 40 ppm and 0.02%), or no figure is printed
.control
run
meas tran t1 when v(clk)=0.9 rise=1 td=0.6m
meas tran tm when v(clk)=0.9 rise=26 td=0.6m
meas tran t2 when v(clk)=0.9 rise=51 td=0.6m
meas tran q_core integ i(vdd) from=t1 to=t2
meas tran q_ls integ i(vls) from=t1 to=t2
meas tran q_core_a integ i(vdd) from=t1 to=tm
meas tran q_ls_a integ i(vls) from=t1 to=tm
meas tran v_supply avg v(vdd) from=t1 to=t2
let f_high_khz=50/(t2-t1)/1k
let p_core_nw=-q_core/(t2-t1)*v_supply*1e9
let p_ls_nw=-q_ls/(t2-t1)*v_supply*1e9
let p_high_nw=p_core_nw+p_ls_nw
* settling: second half against first
let settle_f_ppm=((tm-t1)/(t2-tm)-1)*1e6
let p_a=-(q_core_a+q_ls_a)/(tm-t1)
let p_b=-(q_core+q_ls-q_core_a-q_ls_a)/(t2-tm)
let settle_p_pct=(p_b/p_a-1)*100
print settle_f_ppm settle_p_pct
if (abs(settle_f_ppm) < 200) & (abs(settle_p_pct) < 0.1)
  print f_high_khz p_core_nw p_ls_nw p_high_nw
else
  echo "power: the window has not settled; no figure"
end
rusage time
.endc
.end

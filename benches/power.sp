DRATO power, high range, level shifter on its own supply

.include ../cells/drato_core.spice
.include ../cells/drato_comp.spice
.include ../cells/drato_res.spice
.include ../cells/drato_start.spice
.include ../cells/drato_ring.spice
.include ../cells/drato_ls.spice
.include drive.inc

* the blocks of drato_top, each block on a supply of its own and the two branches of the mirror through
* 0 V sources, so that the split by block is printed; the row's figure is the sum of every supply
vdd vdd 0 pwl(0 0 10u {vdd})
vdc vddc 0 pwl(0 0 10u {vdd})
vdr vddr 0 pwl(0 0 10u {vdd})
vds vdds 0 pwl(0 0 10u {vdd})
vdg vddg 0 pwl(0 0 10u {vdd})
vls vddls 0 pwl(0 0 10u {vdd})
vload vddl 0 pwl(0 0 10u {vdd})
visr vres vres_s 0
visg vring vring_g 0

xcodes vdd 0 tc4 tc3 tc2 tc1 tc0 ft5 ft4 ft3 ft2 ft1 ft0 drato_codes tc=16 ft=25
xrange 0 0 0 vdd vdd range sky130_fd_sc_hd__inv_1

xcore vdd 0 vres vring pg tc4 tc3 tc2 tc1 tc0 inr inf o1 dl drato_core
xcomp vddc 0 vres vring inr inf o1 dl range drato_comp
xres vddr 0 vres_s range ft5 ft4 ft3 ft2 ft1 ft0 drato_res
xstart vdds 0 pg drato_start
xring vddg 0 vring_g range out outb drato_ring
xls vddls 0 vring out outb clk drato_ls
xload clk vddl 0 drato_clk_load

.save v(clk) v(vdd) i(vdd) i(vdc) i(vdr) i(vds) i(vdg) i(vls) i(visr) i(visg)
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
* every supply but the level shifter's, and the charge of each block
let i_blocks = i(vdd) + i(vdc) + i(vdr) + i(vds) + i(vdg)
meas tran q_core integ i_blocks from=t1 to=t2
meas tran q_ls integ i(vls) from=t1 to=t2
meas tran q_core_a integ i_blocks from=t1 to=tm
meas tran q_ls_a integ i(vls) from=t1 to=tm
meas tran q_dut integ i(vdd) from=t1 to=t2
meas tran q_comp integ i(vdc) from=t1 to=t2
meas tran q_res integ i(vdr) from=t1 to=t2
meas tran q_start integ i(vds) from=t1 to=t2
meas tran q_ringvdd integ i(vdg) from=t1 to=t2
meas tran q_string integ i(visr) from=t1 to=t2
meas tran q_vring integ i(visg) from=t1 to=t2
meas tran v_supply avg v(vdd) from=t1 to=t2
let f_high_khz=50/(t2-t1)/1k
let p_core_nw=-q_core/(t2-t1)*v_supply*1e9
let p_ls_nw=-q_ls/(t2-t1)*v_supply*1e9
let p_high_nw=p_core_nw+p_ls_nw
* split: the mirror's string branch (current into the string's VRES pin) and ring branch (current into
* the ring's VRING pin), both drawn from the core's VDD; the rest of the core's VDD (the OTA's tail and
* diode branch, and whatever the level shifter draws from VRING); each other block's own VDD pin
let p_split_string_nw=q_string/(t2-t1)*v_supply*1e9
let p_split_ring_nw=q_vring/(t2-t1)*v_supply*1e9
let p_split_core_rest_nw=-q_dut/(t2-t1)*v_supply*1e9-p_split_string_nw-p_split_ring_nw
let p_split_comp_nw=-q_comp/(t2-t1)*v_supply*1e9
let p_split_res_nw=-q_res/(t2-t1)*v_supply*1e9
let p_split_start_nw=-q_start/(t2-t1)*v_supply*1e9
let p_split_ring_vdd_nw=-q_ringvdd/(t2-t1)*v_supply*1e9
* settling: second half against first
let settle_f_ppm=((tm-t1)/(t2-tm)-1)*1e6
let p_a=-(q_core_a+q_ls_a)/(tm-t1)
let p_b=-(q_core+q_ls-q_core_a-q_ls_a)/(t2-tm)
let settle_p_pct=(p_b/p_a-1)*100
print settle_f_ppm settle_p_pct
if (abs(settle_f_ppm) < 200) & (abs(settle_p_pct) < 0.1)
  print f_high_khz p_core_nw p_ls_nw p_high_nw
  print p_split_string_nw p_split_ring_nw p_split_core_rest_nw p_split_comp_nw p_split_res_nw p_split_start_nw p_split_ring_vdd_nw
else
  echo "power: the window has not settled; no figure"
end
rusage time
.endc
.end

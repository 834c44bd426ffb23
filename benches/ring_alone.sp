DRATO ring alone: frequency and charge per cycle over VRING at 0, 27 and 70 C

.include ../cells/drato_ring.spice

* VRING forced after a 10 us ramp (a ring held at its DC point from the start would never leave it); RANGE through a kit inverter (input high: low range); the buffer loaded by 4 fF each
.param rng=0 vr=0.5
vdd vdd 0 {vdd}
vring vring 0 pwl(0 0 10u {vr})
vrange rangen 0 {vdd*(1-rng)}
xrange rangen 0 0 vdd vdd range sky130_fd_sc_hd__inv_1
xring vdd 0 vring range out outb drato_ring
cout out 0 4f
coutb outb 0 4f

.control
* sweep VRING at each temperature (set after reset, which restores the deck's own); Ceq = I / (F VRING) over three whole periods
foreach t 0 27 70
  foreach v 0.45 0.50 0.55 0.60
    alterparam vr=$v
    reset
    option temp=$t
    let thr=$v/2
    tran 50n 2m
    meas tran ta when v(out)=thr rise=2
    meas tran tb when v(out)=thr rise=5
    meas tran q integ i(vring) from=ta to=tb
    let f_khz=3/(tb-ta)/1k
    let i_na=-q/(tb-ta)*1e9
    let ceq_pf=i_na/f_khz/$v
    echo "ring t=$t vring=$v f_khz=$&f_khz i_na=$&i_na ceq_pf=$&ceq_pf"
  end
end
.endc
.end

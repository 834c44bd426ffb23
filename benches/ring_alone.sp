DRATO ring alone: VRING for 32 / 128 kHz, charge per cycle and its non-MIM part at 0, 27, 35, 70 C

.include ../cells/drato_ring.spice

* VRING forced after a 10 us ramp (a ring held at its DC point would never start); RANGE through a kit
* inverter (its input high: low range); the buffer loaded by 4 fF each, the level shifter's inputs.
* step=1: at topen the source lets go and a current feeds VRING and its decap, 32 kHz worth, then RANGE
* goes high at tup with the current stepped to the high range's, and low again at tdn
.param rng=0 vr=0.6 step=0 ilo=10n ihi=40n topen=40u tup=200u tdn=300u
vdd vdd 0 {vdd}
vring vrs 0 pwl(0 0 10u {vr})
sfeed vrs vring swc 0 swm
.model swm sw vt=0.5 vh=0.1 ron=1 roff=1e14
vswc swc 0 pwl(0 1 {topen} 1 {topen+1n} {1-step})
ifeed 0 vring pwl(0 0 {topen} 0 {topen+1n} {ilo*step} {tup} {ilo*step} {tup+1n} {ihi*step} {tdn} {ihi*step} {tdn+1n} {ilo*step})
vrange rangen 0 pwl(0 {vdd*(1-rng)} {tup} {vdd*(1-rng)} {tup+1n} {vdd*(1-rng-step)} {tdn} {vdd*(1-rng-step)} {tdn+1n} {vdd*(1-rng)})
xrange rangen 0 0 vdd vdd range sky130_fd_sc_hd__inv_1
xring vdd 0 vring range out outb drato_ring
cout out 0 4f
coutb outb 0 4f
* reference MIM of a stage's size, ramped to VRING: its charge is a stage's MIM charge per cycle
vcref cref 0 pwl(0 0 10u {vr})
xcref cref 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

.control
save out vring vcref#branch
* search VRING for the target frequency (secant on ln F, four runs), at each temperature and range;
* Ceq = I / (F VRING) over three whole periods after three; non-MIM share = 1 - 5 Qmim / Qcycle
* temperatures searched, and whether the RANGE-edge runs and the slopes follow (the model's block run,
* tools/model_params.py, sets one temperature a process and no extras)
set temps = ( 0 27 35 70 )
set extras = 1
set first = 1
foreach t $temps
  foreach r 0 1
    * vectors die with each run's plot: the search keeps its state in shell variables
    if $r = 0
      set ftgt = 32e3
      set vv = 0.62
      set vb = 0.68
      * after the first temperature, start beside the last one's VRING: a secant from 0.62 V overshot
      * to a VRING too slow for the window at ff, 70 C
      if $first = 0
        set vv = $v32
        let vbn = $v32 - 0.03
        set vb = "$&vbn"
      end
    else
      set ftgt = 128e3
      set vv = $v32
      let vbn = $v32 + 0.02
      set vb = "$&vbn"
    end
    let k = 0
    set nbump = 0
    while k < 4
      alterparam vr=$vv
      alterparam rng=$r
      reset
      option temp=$t
      let thr = $vv / 2
      * leave room for eight periods down to 0.2 of the target at the first two points; after them,
      * twenty periods, since a ring of high-VT pull-ups may take a few periods more to start from the ramp
      let tst = 10e-6+20/$ftgt
      if k < 2
        let tst = 10e-6+40/$ftgt
      end
      let tstp = 1/(300*$ftgt)
      set tss = "$&tst"
      set tsp = "$&tstp"
      set kk = "$&k"
      tran $tsp $tss
      let ta = 0
      let tb = 0
      * the first three periods after the ramp run up to 10% fast: measure from the fourth rise
      meas tran ta when v(out)=thr rise=4
      meas tran tb when v(out)=thr rise=7
      let ok = 1
      if tb <= ta
        let ok = 0
        * a first point too slow for the window: move both start points up, three times at most
        if $kk = 0
          if $nbump < 3
            let vbump = $vv + 0.08
            set vv = "$&vbump"
            let vbump = $vb + 0.08
            set vb = "$&vbump"
            let nbn = $nbump + 1
            set nbump = "$&nbn"
            echo "ring start point moved up: t=$t range=$r vring=$vv"
          else
            echo "ring search failed: t=$t range=$r vring=$vv"
            quit 1
          end
        else
          echo "ring search failed: t=$t range=$r vring=$vv"
          quit 1
        end
      end
      if ok = 1
      meas tran q integ i(vring) from=ta to=tb
      meas tran qref integ i(vcref) from=0 to=12u
      let f = 3/(tb-ta)
      let lf = ln(f)
      let i_na = -q/(tb-ta)*1e9
      let ceq = -q/3/ $vv
      let nonmim = 1-15*qref/q
      let f_khz = f/1e3
      let ceq_pf = ceq*1e12
      let cmim_ff = -qref/ $vv * 1e15
      if $r = 0
        echo "ring t=$t vring=$vv f_khz=$&f_khz i_na=$&i_na ceq_pf=$&ceq_pf"
      else
        echo "ringh t=$t vring=$vv f_khz=$&f_khz i_na=$&i_na ceq_pf=$&ceq_pf"
      end
      echo "  nonmim=$&nonmim cmim_ff=$&cmim_ff"
      * secant step on ln F
      if $kk = 0
        set v0 = $vv
        set l0 = "$&lf"
        set vv = $vb
      else
        let s = (lf - $l0)/($vv - $v0)
        let vn = $vv + (ln($ftgt) - lf)/s
        set s = "$&s"
        set v0 = $vv
        set l0 = "$&lf"
        set vv = "$&vn"
      end
      set c0 = "$&ceq"
      set n0 = "$&nonmim"
      let k = k+1
      end
    end
    * the last run's point, moved along the local slope to the exact target
    let vt = $v0 + (ln($ftgt) - $l0)/$s
    let it = $ftgt * $c0 * vt * 1e9
    if $r = 0
      set v32 = "$&vt"
      set c32 = $c0
      set n32 = $n0
      set i32 = "$&it"
    else
      set v128 = "$&vt"
      set c128 = $c0
      set n128 = $n0
      set i128 = "$&it"
    end
  end
  let dceq = ($c32 - $c128)/$c32
  let dv = $v128 - $v32
  let c32f = $c32 * 1e15
  let c128f = $c128 * 1e15
  echo "vring32k_t$t = $v32"
  echo "vring128k_t$t = $v128"
  echo "dvring_range_t$t = $&dv"
  echo "ceq32k_ff_t$t = $&c32f"
  echo "ceq128k_ff_t$t = $&c128f"
  echo "ceq_range_diff_t$t = $&dceq"
  echo "nonmim_share_low_t$t = $n32"
  echo "nonmim_share_high_t$t = $n128"
  echo "iring32k_na_t$t = $i32"
  echo "iring128k_na_t$t = $i128"
  * VRING step on RANGE edges, VRING fed by the currents just found (skipped at 35 C)
  set edges = 0
  if $t <> 35
    set edges = $extras
  end
  if $edges = 1
    let tl = 1/32e3
    let tup = 40e-6 + 5*tl
    let tdn = tup + 3*tl
    let tend = tdn + 5*tl
    set stup = "$&tup"
    set stdn = "$&tdn"
    set stend = "$&tend"
    let ilo = $i32 * 1e-9
    let ihi = $i128 * 1e-9
    set silo = "$&ilo"
    set sihi = "$&ihi"
    alterparam vr=$v32
    alterparam rng=0
    alterparam step=1
    alterparam ilo=$silo
    alterparam ihi=$sihi
    alterparam tup=$stup
    alterparam tdn=$stdn
    reset
    option temp=$t
    tran 100n $stend
    let w1 = $stup - 2/32e3
    let w2 = $stdn - 2/32e3
    let w3 = $stend - 2/32e3
    set sw1 = "$&w1"
    set sw2 = "$&w2"
    set sw3 = "$&w3"
    meas tran vpre avg v(vring) from=$sw1 to=$stup
    meas tran vpmax max v(vring) from=$sw1 to=$stup
    meas tran vpmin min v(vring) from=$sw1 to=$stup
    meas tran vumax max v(vring) from=$stup to=$stdn
    meas tran vumin min v(vring) from=$stup to=$stdn
    meas tran vhigh avg v(vring) from=$sw2 to=$stdn
    meas tran vhmax max v(vring) from=$sw2 to=$stdn
    meas tran vhmin min v(vring) from=$sw2 to=$stdn
    meas tran vdmax max v(vring) from=$stdn to=$stend
    meas tran vdmin min v(vring) from=$stdn to=$stend
    meas tran vpost avg v(vring) from=$sw3 to=$stend
    * a step is how far VRING leaves the band it kept before the edge
    let sup = vumax - vpmax
    if vpmin - vumin > sup
      let sup = vpmin - vumin
    end
    let sdn = vdmax - vhmax
    if vhmin - vdmin > sdn
      let sdn = vhmin - vdmin
    end
    let shift = vhigh - vpre
    echo "vring_step_up_t$t = $&sup"
    echo "vring_step_down_t$t = $&sdn"
    echo "vring_settled_shift_t$t = $&shift"
    echo "vring_fed_low_t$t = $&vpre"
    echo "vring_fed_low_after_t$t = $&vpost"
    alterparam step=0
  end
  set first = 0
  set vt$t = $v32
  set ct$t = $c32
  set ih$t = $i128
end
* slopes over 0-70 C
if $extras = 1
let beta = -($vt70 - $vt0)/70/$vt27
let ceq_rise = $ct70/$ct0 - 1
let ceq_bow = ($ct35 - ($ct0 + $ct70)/2)/(($ct0 + $ct70)/2)
let p_ring_high_nw = $ih27 * 1.8
echo "beta_vring = $&beta"
echo "ceq_rise_0_70 = $&ceq_rise"
echo "ceq_bow_35 = $&ceq_bow"
echo "p_ring_branch_high_nw = $&p_ring_high_nw"
end
.endc
.end

DRATO loop broken at PG: the second stage's and start-up's current minus the diode's, PG swept from VDD down

.include ../cells/drato_core.spice
.include ../cells/drato_comp.spice
.include ../cells/drato_res.spice
.include ../cells/drato_ring.spice
.include ../cells/drato_start.spice
.include drive.inc

* core, string and ring with PG forced, from a 10 us supply ramp (a string solved at DC can settle
* at a false negative VRES)
vdd vdd 0 pwl(0 0 10u {vdd})
xcodes vdd 0 tc4 tc3 tc2 tc1 tc0 ft5 ft4 ft3 ft2 ft1 ft0 drato_codes tc=16 ft=25
* RANGE through a kit inverter: rng = 0 low range, 1 high range
.param rng=0
vrangen rangen 0 pwl(0 0 10u {vdd*(1-rng)})
xrange rangen 0 0 vdd vdd range sky130_fd_sc_hd__inv_1
xcore vdd 0 vres vring pg tc4 tc3 tc2 tc1 tc0 inr inf o1 dl drato_core
xcomp vdd 0 vres vring inr inf o1 dl range drato_comp
xres vdd 0 vres range ft5 ft4 ft3 ft2 ft1 ft0 drato_res
xring vdd 0 vring range out outb drato_ring
cout out 0 4f
coutb outb 0 4f

* a second core on its own supply and codes: its inputs, set after the run to the first one's VRES
* and VRING at each step, give the current that the second stage would draw at that PG (at DC)
vddb vddb 0 {vdd}
xcodesb vddb 0 tcb4 tcb3 tcb2 tcb1 tcb0 ftb5 ftb4 ftb3 ftb2 ftb1 ftb0 drato_codes tc=16 ft=25
xota vddb 0 vresb vringb pgb tcb4 tcb3 tcb2 tcb1 tcb0 inrb infb o1b dlb drato_core
xcompb vddb 0 vresb vringb inrb infb o1b dlb 0 drato_comp
* the start-up cell on the second core's PG: its kick counts in the error where the copy is absent
xstartb vddb 0 pgb drato_start
vresb vresb 0 0.4
vringb vringb 0 0.5
vpgb pgb 0 0.9

* PG: VSG from 0.60 V to 1.17 V in 30 mV steps, held 3 ms down to 0.25 ms (longest where the current is small)
vpg pg 0 pwl(
+ 0u 0 10u {vdd-0.6} 2995u {vdd-0.6} 3000u {vdd-0.63} 5995u {vdd-0.63} 6000u {vdd-0.66}
+ 8995u {vdd-0.66} 9000u {vdd-0.69} 11995u {vdd-0.69} 12000u {vdd-0.72} 13995u {vdd-0.72}
+ 14000u {vdd-0.75} 15995u {vdd-0.75} 16000u {vdd-0.78} 17995u {vdd-0.78} 18000u {vdd-0.81}
+ 19995u {vdd-0.81} 20000u {vdd-0.84} 20995u {vdd-0.84} 21000u {vdd-0.87} 21995u {vdd-0.87}
+ 22000u {vdd-0.9} 22995u {vdd-0.9} 23000u {vdd-0.93} 23995u {vdd-0.93} 24000u {vdd-0.96}
+ 24495u {vdd-0.96} 24500u {vdd-0.99} 24995u {vdd-0.99} 25000u {vdd-1.02} 25495u {vdd-1.02}
+ 25500u {vdd-1.05} 25995u {vdd-1.05} 26000u {vdd-1.08} 26245u {vdd-1.08} 26250u {vdd-1.11}
+ 26495u {vdd-1.11} 26500u {vdd-1.14} 26745u {vdd-1.14} 26750u {vdd-1.17} 26995u {vdd-1.17} )

.save v(vres) v(vring) v(pg) v(vddb) i(vpgb)
.control
set num_threads=1
op
let vs = v(vddb)
set vsupply = "$&vs"
setplot const
let vsg = vector(20)*0.03 + 0.6
let tend = vector(20)
let tend[0] = 2995u
let tend[1] = 5995u
let tend[2] = 8995u
let tend[3] = 11995u
let tend[4] = 13995u
let tend[5] = 15995u
let tend[6] = 17995u
let tend[7] = 19995u
let tend[8] = 20995u
let tend[9] = 21995u
let tend[10] = 22995u
let tend[11] = 23995u
let tend[12] = 24495u
let tend[13] = 24995u
let tend[14] = 25495u
let tend[15] = 25995u
let tend[16] = 26245u
let tend[17] = 26495u
let tend[18] = 26745u
let tend[19] = 26995u
let hold = vector(20)*0 + 3m
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let hold[$k] = tend[$k] - tend[$k - 1]
end
let vres_avg = vector(20)*0
let vring_avg = vector(20)*0
let err_na = vector(20)*0
foreach rng 0 1
  if $rng = 1
    alterparam rng=1
    reset
  end
* one run per range; VRES and VRING averaged over the last third of each step
  tran 1u 27m
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    let a = tend[$k] - hold[$k]/3
    let b = tend[$k]
    meas tran mres avg v(vres) from=$&a to=$&b
    meas tran mring avg v(vring) from=$&a to=$&b
    let vres_avg[$k] = mres
    let vring_avg[$k] = mring
  end
  setplot const
* the second stage's current minus the diode's at each step, from the second core at DC
  foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    let x = vres_avg[$k]
    alter vresb dc = $&x
    let x = vring_avg[$k]
    alter vringb dc = $&x
    let x = $vsupply - vsg[$k]
    alter vpgb dc = $&x
    op
    let err_na[$k] = -i(vpgb)*1e9
    destroy
    setplot const
  end
  echo "range $rng: VSG, VRES, VRING, error (nA)"
  print vsg vres_avg vring_avg err_na
* crossings: sign changes of the error; restoring where it goes from pulling PG down to letting it up
  let cross = 0
  let restoring = 0
  let vsg_cross = 0
  foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
    if err_na[$k - 1]*err_na[$k] < 0
      let cross = cross + 1
      if err_na[$k - 1] > 0
        let restoring = restoring + 1
        let vsg_cross = vsg[$k - 1] + 0.03*err_na[$k - 1]/(err_na[$k - 1] - err_na[$k])
      end
    end
  end
  if $rng = 0
    let crossings_low = cross
    let restoring_low = restoring
    let vsg_cross_low = vsg_cross
    print crossings_low restoring_low vsg_cross_low
  else
    let crossings_high = cross
    let restoring_high = restoring
    let vsg_cross_high = vsg_cross
    print crossings_high restoring_high vsg_cross_high
  end
  destroy all
end
.endc
.end

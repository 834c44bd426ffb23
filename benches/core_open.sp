DRATO loop broken at PG: the second stage's current minus the diode's, PG swept from VDD down

.include ../cells/drato_core.spice
.include ../cells/drato_res.spice
.include ../cells/drato_ring.spice
.include drive.inc

* core, string and ring with PG forced; a second core, its inputs set after the run to the first
* one's VRES and VRING, gives the current that the second stage would draw at that PG (at DC)
vdd vdd 0 {vdd}
xcodes vdd 0 tc4 tc3 tc2 tc1 tc0 ft5 ft4 ft3 ft2 ft1 ft0 drato_codes tc=10 ft=25
vrangen rangen 0 {vdd}
xrange rangen 0 0 vdd vdd range sky130_fd_sc_hd__inv_1
xcore vdd 0 vres vring pg tc4 tc3 tc2 tc1 tc0 drato_core
xres vdd 0 vres range ft5 ft4 ft3 ft2 ft1 ft0 drato_res
xring vdd 0 vring range out outb drato_ring
cout out 0 4f
coutb outb 0 4f
xota vdd 0 vresb vringb pgb tc4 tc3 tc2 tc1 tc0 drato_core
vresb vresb 0 0.4
vringb vringb 0 0.5
vpgb pgb 0 0.9

* PG: VSG from 0.55 V to 1.30 V in 25 mV steps, held 6, 3 or 1.5 ms (longer where the current is small)
vpg pg 0 pwl(
+ 0u {vdd-0.55} 5995u {vdd-0.55} 6000u {vdd-0.575} 11995u {vdd-0.575} 12000u {vdd-0.6}
+ 17995u {vdd-0.6} 18000u {vdd-0.625} 23995u {vdd-0.625} 24000u {vdd-0.65} 29995u {vdd-0.65}
+ 30000u {vdd-0.675} 35995u {vdd-0.675} 36000u {vdd-0.7} 38995u {vdd-0.7} 39000u {vdd-0.725}
+ 41995u {vdd-0.725} 42000u {vdd-0.75} 44995u {vdd-0.75} 45000u {vdd-0.775} 47995u {vdd-0.775}
+ 48000u {vdd-0.8} 49495u {vdd-0.8} 49500u {vdd-0.825} 50995u {vdd-0.825} 51000u {vdd-0.85}
+ 52495u {vdd-0.85} 52500u {vdd-0.875} 53995u {vdd-0.875} 54000u {vdd-0.9} 55495u {vdd-0.9}
+ 55500u {vdd-0.925} 56995u {vdd-0.925} 57000u {vdd-0.95} 58495u {vdd-0.95} 58500u {vdd-0.975}
+ 59995u {vdd-0.975} 60000u {vdd-1.0} 61495u {vdd-1.0} 61500u {vdd-1.025} 62995u {vdd-1.025}
+ 63000u {vdd-1.05} 64495u {vdd-1.05} 64500u {vdd-1.075} 65995u {vdd-1.075} 66000u {vdd-1.1}
+ 67495u {vdd-1.1} 67500u {vdd-1.125} 68995u {vdd-1.125} 69000u {vdd-1.15} 70495u {vdd-1.15}
+ 70500u {vdd-1.175} 71995u {vdd-1.175} 72000u {vdd-1.2} 73495u {vdd-1.2} 73500u {vdd-1.225}
+ 74995u {vdd-1.225} 75000u {vdd-1.25} 76495u {vdd-1.25} 76500u {vdd-1.275} 77995u {vdd-1.275}
+ 78000u {vdd-1.3} 79495u {vdd-1.3} )

.save v(vres) v(vring) v(pg)
.control
set num_threads=1
op
let vs = v(vdd)
set vsupply = "$&vs"
setplot const
let vsg = vector(31)*0.025 + 0.55
let tend = vector(31)
let tend[0] = 5995u
let tend[1] = 11995u
let tend[2] = 17995u
let tend[3] = 23995u
let tend[4] = 29995u
let tend[5] = 35995u
let tend[6] = 38995u
let tend[7] = 41995u
let tend[8] = 44995u
let tend[9] = 47995u
let tend[10] = 49495u
let tend[11] = 50995u
let tend[12] = 52495u
let tend[13] = 53995u
let tend[14] = 55495u
let tend[15] = 56995u
let tend[16] = 58495u
let tend[17] = 59995u
let tend[18] = 61495u
let tend[19] = 62995u
let tend[20] = 64495u
let tend[21] = 65995u
let tend[22] = 67495u
let tend[23] = 68995u
let tend[24] = 70495u
let tend[25] = 71995u
let tend[26] = 73495u
let tend[27] = 74995u
let tend[28] = 76495u
let tend[29] = 77995u
let tend[30] = 79495u
let vres_avg = vector(31)
let vring_avg = vector(31)
let err_na = vector(31)
let hold = vector(31)
let hold[0] = 6m
let k = 1
while k < 31
  let hold[k] = tend[k] - tend[k-1]
  let k = k + 1
end
let rng = 0
while rng < 2
  if rng = 1
    alter vrangen dc = 0
  end
* one run per range; VRES and VRING averaged over the last third of each step
  tran 1u 79.5m
  let k = 0
  while k < 31
    let a = tend[k] - hold[k]/3
    let b = tend[k]
    meas tran mres avg v(vres) from=$&a to=$&b
    meas tran mring avg v(vring) from=$&a to=$&b
    let vres_avg[k] = mres
    let vring_avg[k] = mring
    let k = k + 1
  end
* the second stage's current minus the diode's at each step, from the second core at DC
  let k = 0
  while k < 31
    let x = vres_avg[k]
    alter vresb dc = $&x
    let x = vring_avg[k]
    alter vringb dc = $&x
    let x = $vsupply - vsg[k]
    alter vpgb dc = $&x
    op
    let err_na[k] = -i(vpgb)*1e9
    destroy
    let k = k + 1
  end
  echo "range $&rng: VSG, VRES, VRING, error (nA)"
  print vsg vres_avg vring_avg err_na
* crossings: sign changes of the error; restoring where it goes from pulling PG down to letting it up
  let cross = 0
  let restoring = 0
  let k = 1
  while k < 31
    if err_na[k-1]*err_na[k] < 0
      let cross = cross + 1
      if err_na[k-1] > 0
        let restoring = restoring + 1
        let vsg_cross = vsg[k-1] + 0.025*err_na[k-1]/(err_na[k-1] - err_na[k])
      end
    end
    let k = k + 1
  end
  if rng = 0
    let crossings_low = cross
    let restoring_low = restoring
    let vsg_low = vsg_cross
    print crossings_low restoring_low vsg_low
  else
    let crossings_high = cross
    let restoring_high = restoring
    let vsg_high = vsg_cross
    print crossings_high restoring_high vsg_high
  end
  destroy all
  let rng = rng + 1
end
.endc
.end

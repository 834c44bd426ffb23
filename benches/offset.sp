DRATO OTA offset at every TC code, PG held at its working point

.include ../cells/drato_core.spice
.include ../cells/drato_comp.spice
.include drive.inc

* working point of the low range at tt, 27 C, 1.8 V, TC 10, FT 25 (whole loop: VRES 0.4185 V, PG 0.892 V)
.param vres_op=0.4185 vsg_op=0.908

vdd vdd 0 {vdd}
* M1 and M2 drains held: VRES, and VRING = VRES + vd
vres vres 0 {vres_op}
vd vring vres 0
* PG held; the source carries the diode's current minus the second stage's
vpg pg 0 {vdd-vsg_op}

* TC pins through kit inverters; FT pins drive nothing here
xcodes vdd 0 tc4 tc3 tc2 tc1 tc0 ft5 ft4 ft3 ft2 ft1 ft0 drato_codes tc=10 ft=25
xdut vdd 0 vres vring pg tc4 tc3 tc2 tc1 tc0 inr inf o1 dl drato_core
xcomp vdd 0 vres vring inr inf o1 dl drato_comp

.control
set num_threads=1
let vos_design = 0.08412
op
let vsup = v(vdd)
set vsupply = "$&vsup"
setplot const
let vos = vector(32)
let bad = 0
let code = 0
* each code: a coarse sweep (3 mV) finds the crossing, a fine one (0.25 mV) over 1.5 coarse steps either side measures it
while code < 32
  let x = $vsupply*(1 - floor(code/16))
  alter v.xcodes.vtc4 dc = $&x
  let x = $vsupply*(1 - floor(code/8) + 2*floor(code/16))
  alter v.xcodes.vtc3 dc = $&x
  let x = $vsupply*(1 - floor(code/4) + 2*floor(code/8))
  alter v.xcodes.vtc2 dc = $&x
  let x = $vsupply*(1 - floor(code/2) + 2*floor(code/4))
  alter v.xcodes.vtc1 dc = $&x
  let x = $vsupply*(1 - code + 2*floor(code/2))
  alter v.xcodes.vtc0 dc = $&x
  dc vd -0.05 0.25 3m
  let coarse_{$&code} = -1
  meas dc coarse_{$&code} when i(vpg)=0
  let found = coarse_{$&code}
  if found = -1
    let bad = bad + 1
    let found = 0
  end
  let lo = found - 4.5m
  let hi = found + 4.5m
  dc vd $&lo $&hi 0.25m
  let fine_{$&code} = -1
  meas dc fine_{$&code} when i(vpg)=0
  let found = fine_{$&code}
  if found = -1
    let bad = bad + 1
  end
  let vos[code] = found
  destroy all
  let code = code + 1
end
print vos
if bad > 0
* no crossing at some code: fail by name
  dc vd 0 0.01 0.01
  meas dc code_margin when i(vpg)=1
  meas dc vos_mv when i(vpg)=1
else
* the fractional code c whose Vos is the design Vos, extrapolated beyond 0 and 31
  let c = (vos_design - vos[0])/(vos[1] - vos[0])
  let i = 0
  while i < 31
    if vos[i] <= vos_design
      let c = i + (vos_design - vos[i])/(vos[i+1] - vos[i])
    end
    let i = i + 1
  end
  if vos[31] < vos_design
    let c = 31 + (vos_design - vos[31])/(vos[31] - vos[30])
  end
  let vos_mv = vos[10]*1000
  let step_mv = (vos[11] - vos[10])*1000
  let reach_up_mv = (vos[31] - vos[10])*1000
  let reach_down_mv = (vos[2] - vos[10])*1000
  let code_at_design = c
  let code_margin = min(c, 31 - c)
  print vos_mv step_mv reach_up_mv reach_down_mv code_at_design code_margin
end
.endc
.end

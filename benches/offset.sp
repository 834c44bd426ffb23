DRATO OTA offset at every TC code, at the working point of a loop solved in the same deck

.include ../cells/drato_core.spice
.include ../cells/drato_comp.spice
.include ../cells/drato_res.spice
.include drive.inc

* design offset as a share of VRING: x = Vos/VRING from the design calculation (architecture.md,
* "What limits drift"); default TC code as in the whole-circuit benches
.param x_design=0.33 tc_default=16

* 1. loop: core, filters, start-up and the real string at the default FT, low range; the ring is stood
* in for by a diode-connected NMOS (about 0.5 V at 7 nA, tt), which, like the ring, sets VRING from the
* current. The run starts from a working point solved with these four nodes held near their levels
* (a string solved freely at DC can settle at a false VRES of volts), then lets the loop settle.
vdd vdd 0 {vdd}
.ic v(vres)=0.33 v(vring)=0.5 v(pg)={vdd-0.8} v(o1)=0.35
xcodes vdd 0 tc4 tc3 tc2 tc1 tc0 ft5 ft4 ft3 ft2 ft1 ft0 drato_codes tc={tc_default} ft=25
xdut vdd 0 vres vring pg tc4 tc3 tc2 tc1 tc0 inr inf o1 dl drato_core
xcomp vdd 0 vres vring inr inf o1 dl drato_comp
xres vdd 0 vres 0 ft5 ft4 ft3 ft2 ft1 ft0 drato_res
xstart vdd 0 pg drato_start
xring vring vring 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
vxd xd 0 {x_design}

* 2. the same core held at that working point: clamps (1e15 ohm, open, while the loop runs; then 1 ohm)
* hold VRES, PG (the tail current) and the OTA's output O1 at their levels, and VRING at vcg. vco1 then
* carries the VRES side's current minus the mirrored VRING side's: zero where VRING - VRES is the offset
rcr vres nres 1e15
vcr nres 0 0
rcg vring nring 1e15
vcg nring 0 0
rcp pg npg 1e15
vcp npg 0 0
rco o1 no1 1e15
vco1 no1 0 0

.control
set num_threads=1
* DC iteration limits: with the default 100/50, 436 points of a run fell back to gmin stepping and a
* sample took 225 s at tt; with 400, 87 points and 96 s, the same figures (within 0.1 uV)
option itl1=400 itl2=400
* the loop's working point: the end of a 3 ms run, settled if it moved less than 0.5 mV over its last 0.5 ms
tran 2u 3m 0 20u
let n = length(time)
let vres_op = v(vres)[n-1]
let vring_op = v(vring)[n-1]
let vsg_op = v(vdd)[n-1] - v(pg)[n-1]
let o1_op = v(o1)[n-1]
let vos_loop_mv = (vring_op - vres_op)*1000
meas tran vres_25 find v(vres) at=2.5m
meas tran vring_25 find v(vring) at=2.5m
let drift_mv = (abs(vres_op - vres_25) + abs(vring_op - vring_25))*1000
let loop_ok = (vres_op gt 0.1)*(vres_op lt 1)*(vring_op gt 0.2)*(vring_op lt 1)*(drift_mv lt 0.5)
print vres_op vring_op vsg_op o1_op vos_loop_mv drift_mv
let vsup = v(vdd)[n-1]
let pgv = v(pg)[n-1]
let vdv = v(xd)[n-1]*vring_op
set vsupply = "$&vsup"
set pgset = "$&pgv"
set vrset = "$&vres_op"
set o1set = "$&o1_op"
set vdset = "$&vdv"
set okset = "$&loop_ok"
setplot const
let vos_design = $vdset
let loop_ok = $okset
let vres_held = $vrset
* close the clamps at the working point
alter vcr dc = $vrset
alter vcp dc = $pgset
alter vco1 dc = $o1set
alter rcr = 1
alter rcp = 1
alter rco = 1
alter rcg = 1
let vos = vector(32)
let bad = 1 - loop_ok
let prev = -1
let code = 0
* each code: a 1 mV sweep from 0.5 mV to 10.5 mV above the last code's offset finds the crossing (linear
* interpolation over 1 mV of an exponential in n UT: a few microvolts; the array's steps are 3 to 7 mV);
* a coarse sweep (3 mV) over the whole range and a 0.25 mV one around it stand in where that misses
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
  let found = -1
  if prev > 0
    let lo = vres_held + prev + 0.5m
    let hi = vres_held + prev + 10.5m
    dc vcg $&lo $&hi 1m
    let win_{$&code} = -1
    meas dc win_{$&code} when i(vco1)=0
    let found = win_{$&code}
    destroy all
  end
  if found = -1
    let lo = vres_held + 0.03
    let hi = vres_held + 0.33
    dc vcg $&lo $&hi 3m
    let coarse_{$&code} = -1
    meas dc coarse_{$&code} when i(vco1)=0
    let found = coarse_{$&code}
    destroy all
    if found = -1
      let bad = bad + 1
      let found = vres_held
    end
    let lo = found - 4.5m
    let hi = found + 4.5m
    dc vcg $&lo $&hi 0.25m
    let fine_{$&code} = -1
    meas dc fine_{$&code} when i(vco1)=0
    let found = fine_{$&code}
    destroy all
    if found = -1
      let bad = bad + 1
      let found = vres_held
    end
  end
  let vos[code] = found - vres_held
  let prev = vos[code]
  let code = code + 1
end
if bad > 0
* no crossing at some code, or a false or unsettled working point: fail by name
  dc vcg 0 0.01 0.01
  meas dc code_margin when i(vco1)=1
  meas dc vos_mv when i(vco1)=1
else
* every step, the span and the largest step over codes 3-28
  let vos_mv = vos*1000
  let step_mv = vector(31)
  let i = 0
  while i < 31
    let step_mv[i] = vos_mv[i+1] - vos_mv[i]
    let i = i + 1
  end
  print vos_mv step_mv
  let span_3_28_mv = vos_mv[28] - vos_mv[3]
  let max_step_3_28_mv = step_mv[3]
  let min_step_3_28_mv = step_mv[3]
  let i = 4
  while i < 28
    let max_step_3_28_mv = max(max_step_3_28_mv, step_mv[i])
    let min_step_3_28_mv = min(min_step_3_28_mv, step_mv[i])
    let i = i + 1
  end
  let vos_centre_mv = (vos_mv[15] + vos_mv[16])/2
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
  let vos_design_mv = vos_design*1000
  let code_at_design = c
  let code_margin = min(c, 31 - c)
  print span_3_28_mv max_step_3_28_mv min_step_3_28_mv vos_centre_mv vos_design_mv code_at_design code_margin
end
.endc
.end

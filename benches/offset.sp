DRATO OTA offset at every TC code, at the working point of a loop solved in the same deck

.include ../cells/drato_core.spice
.include ../cells/drato_comp.spice
.include ../cells/drato_res.spice
.include drive.inc

* design offset as a share of VRING: x = Vos/VRING from the design calculation (architecture.md,
* "What limits drift"); default TC code as in the whole-circuit benches
.param x_design=0.33 tc_default=16
* RANGE of the string and the compensation (the model's block run takes the high range too)
.param rng=0

* 1. loop: core, filters, start-up and the real string at the default FT, low range; the ring is stood
* in for by a diode-connected NMOS (about 0.5 V at 7 nA, tt), which, like the ring, sets VRING from the
* current. The run starts from a working point solved with these four nodes held near their levels
* (a string solved freely at DC can settle at a false VRES of volts), then lets the loop settle.
vdd vdd 0 {vdd}
.ic v(vres)=0.33 v(vring)=0.5 v(pg)={vdd-0.8} v(o1)=0.35
* the string's inner nodes near their levels at VRES = 0.33 V: solved freely, the high range's working
* point at ff, 70 C passed through a body voltage of 1e191 V before gmin stepping found it
.nodeset v(xres.tap)={0.25*(1-rng)} v(xres.lf)={0.17*(1-rng)} v(xres.uf)={0.30-0.07*rng}
xcodes vdd 0 tc4 tc3 tc2 tc1 tc0 ft5 ft4 ft3 ft2 ft1 ft0 drato_codes tc={tc_default} ft=25
xdut vdd 0 vres vring pg tc4 tc3 tc2 tc1 tc0 inr inf o1 dl drato_core
xcomp vdd 0 vres vring inr inf o1 dl range drato_comp
xres vdd 0 vres range ft5 ft4 ft3 ft2 ft1 ft0 drato_res
vrng range 0 {vdd*rng}
xstart vdd 0 pg drato_start
xring vring vring 0 0 sky130_fd_pr__nfet_01v8 w={1+3*rng} l=8 ad={0.29*(1+3*rng)} as={0.29*(1+3*rng)} pd={2.58+6*rng} ps={2.58+6*rng}
vxd xd 0 {x_design}

* 2. the same core held at that working point: clamps (1e15 ohm, open, while the loop runs; then 1 ohm)
* hold VRES, PG (the tail current) and the OTA's output O1 at their levels, and VRING at vcg plus the
* servo's output, kept within 20 to 350 mV of VRES. vco1 then carries the VRES side's current minus the
* mirrored VRING side's: zero where VRING - VRES is the offset
rcr vres nres 1e15
vcr nres 0 0
rcg vring nring 1e15
bcg nring 0 v = {min(max(v(ncg) + v(sv), v(nres) + 0.02), v(nres) + 0.35)}
vcg ncg 0 0
rcp pg npg 1e15
vcp npg 0 0
rco o1 no1 1e15
vco1 no1 0 0

* 3. servo: a PI controller moves VRING until vco1 carries no current, so that one transient finds the
* offset at each code in turn (a DC point of this deck restarts from scratch in the kit's HSPICE mode: 0.3
* to 0.9 s, 650 to 1700 iterations, against 3 to 4 iterations a time step). The core answers a VRING
* step with 12% of its current at once and the rest through a 30 us pole (DL and the tail node), about
* 0.17 nA/mV in all (tt). Integral gain 300 x 0.17 nA/mV into 1 nF: 20 us; the 30 kOhm zero takes back the
* 30 us pole. The input is clipped at 1 nA, so that the code edges' charge (uA for tens of ns) cannot
* throw VRING off. It runs only while son is high: never in an operating point (son's DC value is 0)
bsv sv 0 i = {300*1n*tanh(i(vco1)/1n)*v(son)}
vson son 0 0
rsv sv svc 30k
csv svc 0 1n
rsl svc 0 1e15

.control
set num_threads=1
* DC iteration limits for the operating points: with the default 100/50 this deck's DC points fell back
* to gmin stepping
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
* a slow loop runs again for 10 ms, judged over its last 0.5 ms the same way: at ff, 70 C, 1.62 V with high
* R and C (about 19.7 kHz, the least current) the working point still moved 2.0 mV over 2.5-3 ms, and
* 0.00003 mV over 8.5-9 ms of a 9 ms run
if drift_mv ge 0.5
  tran 2u 10m 0 20u
  let n = length(time)
  let vres_op = v(vres)[n-1]
  let vring_op = v(vring)[n-1]
  let vsg_op = v(vdd)[n-1] - v(pg)[n-1]
  let o1_op = v(o1)[n-1]
  let vos_loop_mv = (vring_op - vres_op)*1000
  meas tran vres_25 find v(vres) at=9.5m
  meas tran vring_25 find v(vring) at=9.5m
  let drift_mv = (abs(vres_op - vres_25) + abs(vring_op - vring_25))*1000
end
let loop_ok = (vres_op gt 0.1)*(vres_op lt 1)*(vring_op gt 0.2)*(vring_op lt 1)*(drift_mv lt 0.5)
print vres_op vring_op vsg_op o1_op vos_loop_mv drift_mv
let vsup = v(vdd)[n-1]
let pgv = v(pg)[n-1]
let vdv = v(xd)[n-1]*vring_op
* the servo starts near code 0's offset, about 0.6 of the default code's; the slope probe adds 1 mV
let vcg0 = vres_op + 0.6*(vring_op - vres_op)
let vcg1 = vcg0 + 1m
set vsupply = "$&vsup"
set pgset = "$&pgv"
set vrset = "$&vres_op"
set o1set = "$&o1_op"
set vdset = "$&vdv"
set okset = "$&loop_ok"
set vcgset = "$&vcg0"
set vcg1set = "$&vcg1"
setplot const
let vos_design = $vdset
let loop_ok = $okset
let vres_held = $vrset
* close the clamps at the working point
alter vcr dc = $vrset
alter vcp dc = $pgset
alter vco1 dc = $o1set
alter vcg dc = $vcgset
alter rcr = 1
alter rcp = 1
alter rco = 1
alter rcg = 1
* the code counts up from 0 to 31, one code every tcode after a first tfirst at code 0: each TC input (its
* driver's inverted bit) a pulse train, edges of 1 us. After the largest edge (15 to 16, five bits) the
* tail node takes about 100 us to recharge, and the servo 300 us more to settle. Code 0 starts from the
* guess (up to 40 mV away, 0.3 mV/us at the clip; the run's operating point also takes the .ic levels
* and the default code, which the clamps and the pulses undo at once) and holds the slope probe from 700
* to 1000 us: the servo stops, holding VRING, VRING steps up by 1 mV, and the current must rise by 20 pA
* or more (a core that answers VRING, with the right sign; tt 170 pA); then the servo takes code 0 again.
* Time steps: at most 20 us; trtol 1000 leaves the step to that and to the iteration count, as only the
* settled ends are read (trtol 50 or 200 gave the same figures within 0.1 uV)
let vos = vector(32)
let settle_uv = vector(32)
let iout_pa = vector(32)
let slope_pa_mv = 0
let tfirst = 1.5m
let tcode = 500u
let bit = 0
while bit < 5
  let td = tfirst + (2^bit - 1)*tcode
  let pw = 2^bit*tcode - 1u
  let per = 2^(bit + 1)*tcode
  set tdset = "$&td"
  set pwset = "$&pw"
  set perset = "$&per"
  alter @v.xcodes.vtc{$&bit}[pulse] = [ $vsupply 0 $tdset 1u 1u $pwset $perset ]
  let bit = bit + 1
end
let tstop = tfirst + 31*tcode + 1u
set tstopset = "$&tstop"
alter @vson[pwl] = [ 0 0 1u 1 700u 1 701u 0 1000u 0 1001u 1 ]
alter @vcg[pwl] = [ 0 $vcgset 700u $vcgset 701u $vcg1set ]
option trtol=1000
tran 1u $tstopset 0 20u
* each code's offset at the end of its time (the next edge's start, a breakpoint); settled if it moved
* less than 20 uV over its last 100 us (the servo's last swing; 8 uV at ff_hot, code 24, where the end is
* within 1 uV) and vco1 carries less than 1 pA (6 uV of offset)
let vd = v(vring) - v(vres)
let code = 0
while code < 32
  let tend = tfirst + code*tcode
  let ie = mean(time le (tend + 1n))*length(time) - 1
  let ib = mean(time le (tend - 100u))*length(time) - 1
  let vos[code] = vd[ie]
  let settle_uv[code] = abs(vd[ie] - vd[ib])*1e6
  let iout_pa[code] = abs(i(vco1)[ie])*1e12
  let code = code + 1
end
let ia = mean(time le (700u + 1n))*length(time) - 1
let ib = mean(time le (1000u + 1n))*length(time) - 1
let slope_pa_mv[0] = (i(vco1)[ib] - i(vco1)[ia])*1e12
destroy all
let bad = 1 - loop_ok + (slope_pa_mv lt 20)
let code = 0
while code < 32
  let bad = bad + (settle_uv[code] ge 20) + (iout_pa[code] ge 1) + (vos[code] le 0.03) + (vos[code] ge 0.33)
  let code = code + 1
end
let settle_max_uv = vecmax(settle_uv)
let iout_max_pa = vecmax(iout_pa)
print settle_max_uv iout_max_pa slope_pa_mv
if bad > 0
* no settled crossing at some code, a core that does not answer VRING, or a false or unsettled working
* point: fail by name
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

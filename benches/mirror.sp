DRATO mirror: M2/M1 current ratio at the low-range and high-range branch currents

.include ../cells/drato_core.spice
.include ../cells/drato_comp.spice
.include drive.inc

* branch currents of the two ranges (the loop sets them; RANGE does not reach the core), and the
* drains at the plan's VRES and VRING
.param i_low=10n i_high=40n vres_dc=0.33 vring_dc=0.5

vdd vdd 0 {vdd}
vres vres 0 {vres_dc}
vring vring 0 {vring_dc}
vpg pg 0 {vdd-0.8}
xcodes vdd 0 tc4 tc3 tc2 tc1 tc0 ft5 ft4 ft3 ft2 ft1 ft0 drato_codes tc=16 ft=25
xdut vdd 0 vres vring pg tc4 tc3 tc2 tc1 tc0 inr inf o1 dl drato_core
xcomp vdd 0 vres vring inr inf o1 dl 0 drato_comp
vil il 0 {i_low}
vih ih 0 {i_high}

.control
set num_threads=1
* DC iteration limits above the default 100/50, where every point of the sweep fell back to gmin stepping
option itl1=400 itl2=400
op
let vs = v(vdd)
let il = v(il)
let ih = v(ih)
set vsupply = "$&vs"
set ilow = "$&il"
set ihigh = "$&ih"
let lo = $vsupply - 1.3
let hi = $vsupply - 0.5
* PG from VSG 0.5 V to 1.3 V in 2 mV steps
dc vpg $&lo $&hi 2m
let i1 = i(vres)
let i2 = i(vring)
let ratio = i2/i1
* gm/Id of M1: the slope of ln(I1) over VSG. At the sweep's low end the leakage into VRES can exceed M1's
* pA and turn I1's sign (mismatch sample 42 at tt): the log takes |I1|, which leaves the slope at 10 and
* 40 nA, where it is read, unchanged (with a constant added to I1 inside the log, ngspice read 0 for it)
let gmid = -deriv(ln(abs(i1)))
meas dc ratio_low find ratio when i1=$ilow
meas dc ratio_high find ratio when i1=$ihigh
meas dc gmid_low find gmid when i1=$ilow
meas dc gmid_high find gmid when i1=$ihigh
meas dc pg_low find v(pg) when i1=$ilow
meas dc pg_high find v(pg) when i1=$ihigh
let vsg_low = $vsupply - pg_low
let vsg_high = $vsupply - pg_high
* the figure: the change of M2/M1 from the low range to the high range, in percent
let ratio_change_pct = (ratio_high/ratio_low - 1)*100
print vsg_low vsg_high gmid_low gmid_high ratio_low ratio_high ratio_change_pct
.endc
.end

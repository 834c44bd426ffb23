DRATO range tap: low-to-high resistance ratio of the string at every FT code

.include ../cells/drato_res.spice
.include drive.inc

* supplies and VRES ramped from zero with no operating point: a DC solution of the string can land on a
* false state in which an off switch breaks down, and a transient from rest cannot
.param code=0 rng=0
vdd vdd 0 pwl(0 0 10u {vdd})
vres vres 0 pwl(0 0 10u 0 30u 0.41)
xcodes vdd 0 tc4 tc3 tc2 tc1 tc0 ft5 ft4 ft3 ft2 ft1 ft0 drato_codes tc=0 ft={code}
vrange rangen 0 {vdd*(1-rng)}
xrange rangen 0 0 vdd vdd range sky130_fd_sc_hd__inv_1
xres vdd 0 vres range ft5 ft4 ft3 ft2 ft1 ft0 drato_res

.control
* one ratio per code; each is printed as ratio, so the worst of them is judged
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alterparam code=$c
  alterparam rng=0
  reset
  tran 1u 300u uic
  let r_low=v(vres)[length(v(vres))-1]/(-i(vres)[length(v(vres))-1])
  set r_low="$&r_low"
  alterparam rng=1
  reset
  tran 1u 300u uic
  let ratio=$r_low/(v(vres)[length(v(vres))-1]/(-i(vres)[length(v(vres))-1]))
  print ratio
end
.endc
.end

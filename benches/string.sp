DRATO string resistance at the segment codes, both ranges, at 0, 27 and 70 C

.include ../cells/drato_res.spice
.include drive.inc

* VRES held at the loop's level (the model's block run sets vr from its offset run); supplies and VRES
* ramped from rest, since a DC solution of the string can land on a false state (benches/tap.sp)
.param code=0 rng=0 vr=0.32
vdd vdd 0 pwl(0 0 10u {vdd})
vres vres 0 pwl(0 0 10u 0 30u {vr})
xcodes vdd 0 tc4 tc3 tc2 tc1 tc0 ft5 ft4 ft3 ft2 ft1 ft0 drato_codes tc=0 ft={code}
vrange rangen 0 {vdd*(1-rng)}
xrange rangen 0 0 vdd vdd range sky130_fd_sc_hd__inv_1
xres vdd 0 vres range ft5 ft4 ft3 ft2 ft1 ft0 drato_res

.control
set num_threads=1
* code 0 and each bit alone: the string is its fixed part plus the segments that FT puts in
foreach t 0 27 70
  foreach r 0 1
    foreach c 0 1 2 4 8 16 32
      alterparam code=$c
      alterparam rng=$r
      reset
      option temp=$t
      tran 1u 300u uic
      let n = length(v(vres)) - 1
      let r_ohm = v(vres)[n]/(-i(vres)[n])
      echo "string t=$t range=$r code=$c r_ohm=$&r_ohm"
    end
  end
end
.endc
.end

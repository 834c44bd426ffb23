DRATO line sensitivity, low range, 1.62 V then 1.98 V in one run

.include ../cells/drato_top.spice
.include drive.inc

* supply: ramp to 1.62 V, then a 100 us step to 1.98 V once the first window is measured
.param vlow=1.62 vhigh=1.98 tstep=2.5m tstop=3.8m
vdd vdd 0 pwl(0 0 100u {vlow} {tstep} {vlow} {tstep+100u} {vhigh})
vload vddl 0 pwl(0 0 100u {vlow} {tstep} {vlow} {tstep+100u} {vhigh})

xrange vdd 0 0 vdd vdd range sky130_fd_sc_hd__inv_1
xbench vdd vddl range clk drato_bench

.save v(clk)
* 0.2 us steps at most: 0.5 us saves 18 to 26% of the steps, but moves the frequency by 0.07% and the
* figure by 4% at ff_hot, and scatters the crossing times 1.6 times as much there
.tran 0.2u {tstop} 0 0.2u

* Each supply's frequency is the least-squares slope of the times of every rising CLK crossing (VDD/2)
* in a window of 0.6 ms, 16 to 21 periods: the crossing times scatter by 2.5 to 6 ns with the time step,
* and the slope over all of them reads as well as two end crossings 30 periods apart.
* Windows (tstep and tstop above must match): 1.85 to 2.45 ms at 1.62 V, where the loop has settled
* since 1.7 ms at ff_hot (1.4 ms at ss_cold, 1.2 ms at tt); 3.1 to 3.7 ms at 1.98 V, 0.6 ms after the
* step starts: the step's ringing decays with about 0.1 ms and is 150 ppm at 0.35 ms at ff_hot. There the
* simulated frequency also wanders slowly: 0.6 ms windows along 3.5 ms after the step read the figure
* with a sigma of 31 ppm/V, as the former single window of 30 periods did.
* A window counts only if the crossing after it is simulated, the 1.62 V one before the step, and its
* two halves agree within 250 ppm (their difference scatters by 50 ppm at most, 1 sigma); else no figure
.control
run
let dv = 1.98 - 1.62
let ok = 1
foreach w 1 2
  if $w = 1
    let ta = 1.85m
    let tb = 2.45m
    let vth = 0.81
  else
    let ta = 3.1m
    let tb = 3.7m
    let vth = 0.99
  end
  let tmid = (ta + tb) / 2
  * sums over the crossings j = 0 .. n-1 in [ta, tb], times taken from ta
  let n = 0
  let s0 = 0
  let s1 = 0
  let t0 = 0
  let tm = 0
  let jm = 0
  let tlast = 0
  let tk = 0
  while (tk < tb) & (n < 200)
    let tk = 1
    let r = n + 1
    meas tran tk when v(clk)=$&vth rise=$&r td=$&ta > /dev/null
    if tk < tb
      if n = 0
        let t0 = tk
      end
      if (tm = 0) & (tk > tmid)
        let tm = tk
        let jm = n
      end
      let s0 = s0 + (tk - ta)
      let s1 = s1 + n * (tk - ta)
      let tlast = tk
      let n = n + 1
    end
  end
  let j1 = n * (n - 1) / 2
  let j2 = (n - 1) * n * (2 * n - 1) / 6
  let f_khz = (n * j2 - j1 * j1) / (n * s1 - j1 * s0) / 1k
  let halves_ppm = ((n - 1 - jm) / (tlast - tm) / (jm / (tm - t0)) - 1) * 1e6
  if $w = 1
    let f_162_khz = f_khz
    let halves_162_ppm = halves_ppm
    let n_162 = n
    if (tk < tb) | (tk > 2.5m) | (n < 10) | (abs(halves_ppm) > 250)
      let ok = 0
    end
  else
    let f_198_khz = f_khz
    let halves_198_ppm = halves_ppm
    let n_198 = n
    if (tk < tb) | (tk > 3.8m) | (n < 10) | (abs(halves_ppm) > 250)
      let ok = 0
    end
  end
end
print n_162 halves_162_ppm n_198 halves_198_ppm
if ok = 1
  let line_ppm_v = abs(f_198_khz - f_162_khz) / (0.5 * (f_198_khz + f_162_khz)) / dv * 1e6
  print f_162_khz f_198_khz line_ppm_v
else
  echo "line: a window has not settled or was not simulated; no figure"
end
rusage time
.endc
.end

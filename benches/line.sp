DRATO line sensitivity, low range at 1.62 V then 1.98 V, high range at 1.98 V then 1.62 V, in one run

.include ../cells/drato_top.spice
.include drive.inc

* supply: ramp to 1.62 V, a 100 us step to 1.98 V once the first window is measured, and a 100 us step
* back to 1.62 V once the high range has been measured at 1.98 V
.param vlow=1.62 vhigh=1.98 tstep=2.5m trange=3.8m tback=4.45m tstop=5.25m
vdd vdd 0 pwl(0 0 100u {vlow} {tstep} {vlow} {tstep+100u} {vhigh} {tback} {vhigh} {tback+100u} {vlow})
vload vddl 0 pwl(0 0 100u {vlow} {tstep} {vlow} {tstep+100u} {vhigh} {tback} {vhigh} {tback+100u} {vlow})

* RANGE low, high from trange, through a kit inverter on VDD with a 20 ns input edge: the high range
* resumes from the low range's settled state rather than from a second ramp (0.8 ms less of its
* four times denser edges)
vrange rangen 0 pwl(0 0 100u {vlow} {tstep} {vlow} {tstep+100u} {vhigh} {trange} {vhigh} {trange+20n} 0)
xrange rangen 0 0 vdd vdd range sky130_fd_sc_hd__inv_1
xbench vdd vddl range clk drato_bench

.save v(clk)
* 0.2 us steps at most: 0.5 us saves 18 to 26% of the steps, but moves the frequency by 0.07% and the
* figure by 4% at ff_hot, and scatters the crossing times 1.6 times as much there
.tran 0.2u {tstop} 0 0.2u

* Each frequency is the least-squares slope of the times of every rising CLK crossing (VDD/2) in its
* window: the crossing times scatter by 2.5 to 6 ns with the time step, and the slope over all of them
* reads as well as two end crossings 30 periods apart.
* Windows (the times above must match):
* - low range, 1.62 V: 1.85 to 2.45 ms, 16 to 21 periods; the loop has settled since 1.7 ms at ff_hot
*   (1.4 ms at ss_cold, 1.2 ms at tt)
* - low range, 1.98 V: 3.1 to 3.7 ms, 0.6 ms after the step starts: the step's ringing decays with about
*   0.1 ms and is 150 ppm at 0.35 ms at ff_hot. There the simulated frequency also wanders slowly: 0.6 ms
*   windows along 3.5 ms after the step read the figure with a sigma of 31 ppm/V
* - high range, 1.98 V: 4.0 to 4.4 ms, 0.2 ms after RANGE rises, 43 to 56 periods
* - high range, 1.62 V: 4.8 to 5.2 ms, 0.25 ms after the step back ends. At ss_cold and ff_hot, 0.05 ms
*   windows read the high range settled within their scatter (about 150 ppm) 0.2 ms after RANGE rises
*   and 0.2 ms after the step back ends; windows of 0.3 ms left halves 208 ppm apart at ss_cold
* A window counts only if the crossing after it is simulated before the next edge of the supply or of
* RANGE, and its two halves agree within 250 ppm (their difference scatters by 50 ppm at most, 1 sigma);
* else that range gets no figure
.control
run
let dv = 1.98 - 1.62
let ok_low = 1
let ok_high = 1
foreach w 1 2 3 4
  if $w = 1
    let ta = 1.85m
    let tb = 2.45m
    let tnext = 2.5m
    let vth = 0.81
  end
  if $w = 2
    let ta = 3.1m
    let tb = 3.7m
    let tnext = 3.8m
    let vth = 0.99
  end
  if $w = 3
    let ta = 4.0m
    let tb = 4.4m
    let tnext = 4.45m
    let vth = 0.99
  end
  if $w = 4
    let ta = 4.8m
    let tb = 5.2m
    let tnext = 5.25m
    let vth = 0.81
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
  * a window needs ten crossings, the crossing after it before the next edge, and halves that agree
  let bad = 1
  let f_khz = 0
  let halves_ppm = 0
  if (n >= 10) & (jm > 0)
    let j1 = n * (n - 1) / 2
    let j2 = (n - 1) * n * (2 * n - 1) / 6
    let f_khz = (n * j2 - j1 * j1) / (n * s1 - j1 * s0) / 1k
    let halves_ppm = ((n - 1 - jm) / (tlast - tm) / (jm / (tm - t0)) - 1) * 1e6
    if (tk >= tb) & (tk <= tnext) & (abs(halves_ppm) <= 250)
      let bad = 0
    end
  end
  if $w = 1
    let f_162_khz = f_khz
    let halves_162_ppm = halves_ppm
    let n_162 = n
    if bad
      let ok_low = 0
    end
  end
  if $w = 2
    let f_198_khz = f_khz
    let halves_198_ppm = halves_ppm
    let n_198 = n
    if bad
      let ok_low = 0
    end
  end
  if $w = 3
    let f_high_198_khz = f_khz
    let halves_high_198_ppm = halves_ppm
    let n_high_198 = n
    if bad
      let ok_high = 0
    end
  end
  if $w = 4
    let f_high_162_khz = f_khz
    let halves_high_162_ppm = halves_ppm
    let n_high_162 = n
    if bad
      let ok_high = 0
    end
  end
end
print n_162 halves_162_ppm n_198 halves_198_ppm
print n_high_198 halves_high_198_ppm n_high_162 halves_high_162_ppm
if ok_low = 1
  let line_ppm_v = abs(f_198_khz - f_162_khz) / (0.5 * (f_198_khz + f_162_khz)) / dv * 1e6
  print f_162_khz f_198_khz line_ppm_v
else
  echo "line: a low-range window has not settled or was not simulated; no low-range figure"
end
if ok_high = 1
  let line_high_ppm_v = abs(f_high_198_khz - f_high_162_khz) / (0.5 * (f_high_198_khz + f_high_162_khz)) / dv * 1e6
  print f_high_162_khz f_high_198_khz line_high_ppm_v
else
  echo "line: a high-range window has not settled or was not simulated; no high-range figure"
end
rusage time
.endc
.end

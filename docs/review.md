# Review table

Each finding of the design review of the plan (DR-1 to DR-13), of its second reading (S-1, S-2), of the
first cut as built (R-1 to R-9), of the revised plan (P-1 to P-5), of the corners work as built (C-1 to
C-7) and of revision 3 (T-1 to T-5), the test or run that answers it,
its figure and its state. The failing cases themselves are recorded in
`docs/design_review.rst`. Figures come from the schematic netlists at tt, 27 C, 1.8 V, default codes, unless
a line says otherwise, and name the command that made them.

| finding | test or run | figure | state |
|---|---|---|---|
| DR-1 drift from eq. 7, not R alone | `make ring` (ring alone); drift row (`signoff run`) | VRING for 32 kHz: 0.543, 0.502, 0.440 V at 0, 27, 70 C (-1.47 mV/K, three times the plan's slope); eq. 7 best box about 190 ppm/C (model of eq. 7 with the ring's figures); drift row: see the README's table | open: the drift row misses 150 ppm/C, see `docs/failures.md` |
| DR-2 ratio with temperature | range_ratio row at every corner; tap_ratio row | range ratio 3.972 at tt, 3.959 at ss_cold (3.978 at 27 C), 4.008 at ff_hot (3.963 at 27 C), with the string's tap at R/4.06 (clean-clone `.ci/run` of commit 83651fd, osc bench, merged extraction of the drawn core); string ratio 4.051 to 4.060 over all 64 FT codes at the three corners (tap_ratio row, same run). Earlier: 4.061, 4.015, 4.365 (first cut) | met at the three corners; the ratio at 0 and 70 C at tt alone is not run |
| DR-3 reach of the one-sided array | drift row (chosen code, fails at code 0 or 31); trim_coverage row | 50 mismatch samples at tt: Vos at code 10 from 80.8 to 88.9 mV, worst margin 8.47 codes (clean-clone `signoff run`, offset bench); drift probes: code near 12 at tt, above 31 at ss_cold, 0 at ff_hot | trim coverage met; the reach across corners is not (`docs/failures.md`, drift attempt 2) |
| DR-4 FT reach | function_corners row; FT step at each corner's code | FT LSB 1.75% of R at FT = 0, span R(63)/R(0) = 2.10 (string netlist; `tests/test_drift.py`); the drift bench trims every corner within 0.22% of 32 kHz: FT 27 at tt, FT 2 at ss_cold, FT 62 at ff_hot (clean-clone `.ci/run` of commit 83651fd); the first string (LSB 1.5%, span 1.94) railed at FT 63 at ff_hot, 3.7% high ; the controller's search on the model ends within 0.60% at the three corners, at FT 27, 2 and 59 (calibration row, `signoff sim signoff/drato.toml cal --corner X`, commit 413a1be) | met for the three corners in the drift and calibration benches |
| DR-5 body effect on Vos | line_sensitivity and line_sensitivity_high rows | low / high range 399 / 412, 633 / 402 and 442 / 530 ppm/V at tt, ss_cold and ff_hot (clean-clone `.ci/run` of commit 7802a5b, line bench, merged extraction) | met |
| DR-6 level-shifter charge and current | `make lsbench`; power row prints the level shifter apart | VRING charge 1.7953 fF at 1.62 V and 1.7957 fF at 1.98 V (0.0003 fF of change); level shifter 18.2 nW of 168.9 nW in the high range (`signoff sim ... power --corner tt`) | met at tt |
| DR-7 start-up on a RANGE switch | `make loopopen` (loop broken at PG); osc bench settling after each RANGE edge | settling 0.36 ms up, 0.52 ms down (`signoff sim ... osc --corner tt`) | the start cell does not fire on a RANGE switch; the open-loop run (`make loopopen`, tt) finds the restoring crossing in each range and a second one at a few pA, the zero-current state that the precharge leaves (`docs/failures.md`) |
| DR-8 off-switch leakage | leak_off row (`benches/leak.sp`: every FT code, both ranges, VRES 0.15-0.45 V) | worst off switch 0.0179 % of the branch current at ff_hot (low range, FT 63, VRES 0.15 V) (clean-clone `.ci/run` of commit 7802a5b, schematic); 0.0285 % with the string before its switches moved low (commit 90487a3) | met |
| DR-9 calibration sequences | logic_bench row (`rtl/tb_drato_cal.sv` around the model at tt: settle interval after reset and after every code change, first edge discarded with clocks of known period, measure mode, nearest code for four targets that end the SAR on odd and even codes, unreachable targets on both sides with err_range, CLK stopped and reference stopped with err_timeout, a new start clearing both flags); logic_reset row (`rtl/tb_drato_cal_reset.sv`: every output known after reset); the model carries the loop's settling (`benches/settle.sp`'s time constant) | 0 failed checks and 0 unknown outputs (`signoff sim signoff/drato.toml rtl`); the planted fault `tests/faults/rtl_opening_edge_counted.patch` (the opening edge counted) gives 181 failed checks | met |
| DR-10 ring operating point derived | `make ring` | 32.4 kHz at tt with R = 49.7 MOhm at FT 25, derived from the ring's charge per cycle 0.52 pF at 0.5 V | answered |
| DR-11 calibration on transistors | calibration_transistors row, with the model's error at that code printed beside it (`tools/cal.py`) | clean-clone `.ci/run` of commit 7802a5b: the search ends at TC 17, FT 27, 31.806 kHz on the model and 31.928 kHz on transistors (0.22% from 32 kHz), the model 0.38% under the circuit at that code; the run of commit 1f36924 ended at TC 17, FT 26 with 1.01% on transistors. The model at the default codes (commit 7802a5b): -0.34% / +0.13% (low / high range) at tt, -0.04% / +0.51% at ss_cold, -0.59% / -0.41% at ff_hot | row met; the model's error at the code is over the 0.2% budget (pending `model-at-code`) |
| DR-12 CI time | CI log prints each configuration's time | whole-circuit transients cost 2 to 4 CPU minutes a simulated ms in the low range and about four times that in the high range; a clean-clone run with the longer timelines of an earlier commit had not finished after 60 minutes, so the timelines were shortened; clean-clone `.ci/run` of commit 26e15ff: 47 minutes (see R-8); with the model and calibration benches: 95 minutes (commit 8b2172a, shared machine), 65 minutes for signoff/drato.toml (commit 1f36924, see C-5) | open: over the 60-minute bound (pending `ci-time`) |
| DR-13 resistor coefficient | `tests/test_xhigh_tc.py` | R at 0, 27, 70 C at typical, high and low passives within 0.1% of the kit's tc1, tc2; a mismatch sample differs by -0.58% | met |
| S-1 trim order | drift row (`tools/drift.py`: FT, TC, FT, then TC and its neighbour at the final FT), calibration row (`rtl/tb_drato_trim.sv`: FT, TC from D = F(0) - F(70) at TC 8 and 23, the interpolated code and its neighbour, FT, TC and its neighbours at the final FT, FT once more if the code moved) | clean-clone `.ci/run` of commit 1f36924: calibration on the model TC 17, FT 26 at tt (0.65% from 32 kHz), TC 31, FT 2 at ss_cold (0.17%), TC 4, FT 58 at ff_hot (0.14%); drift bench TC 18, FT 26 at tt (moved from 17 at the final FT), TC 31, FT 2 at ss_cold, TC 3, FT 62 at ff_hot (moved from 4) | built in both benches |
| S-2 tap at every FT code | tap_ratio row at every corner | the tap at R/4.06 (range ratio attempt 3): 4.056 to 4.060 over 64 codes at tt, 4.051 to 4.059 at ss_cold, 4.056 to 4.059 at ff_hot (`signoff sim ... tap --corner X --schematic`, commit be2b652 and its parent); before, at R/4: 3.996 to 3.998 at tt | met |
| R-1 drift bounded by curvature | `tools/eq7.py` (design calculation from block runs); ring bench; drift row | first cut at tt: eq. 7 with the ring at five temperatures and Vos from offset runs at 0, 27 and 70 C gives a best box of 219 ppm/C at code 10; the whole circuit gives 235 ppm/C at code 12 (settled drift bench): 16 ppm/C apart, inside the 30 ppm/C the calculation must hold before it is trusted. With Vos taken as PTAT from 27 C alone it gives 196 ppm/C (39 apart), so the calculation takes Vos at three temperatures; redesign at each corner (ring bench per corner, offset at 0, 27, 70 C; schematic): tt 324 ppm/C at code 16 against the whole circuit's 310 at TC 15 (14 ppm/C apart), ss_cold rails at 31 (551), ff_hot rails at 0 (2771); with ring attempt 2: tt 222 at code 18 (continuous code 160), ss_cold 272 (continuous 158), ff_hot 319 at code 2 (docs/failures.md) | open: the calculation holds on the redesign; it predicts no code under 150 ppm/C with ring attempt 2, from VRING's fall |
| R-2 non-MIM charge | ring bench at every corner, 0, 27, 35, 70 C, both ranges | non-MIM share 12.8-16.4% at tt, 11.3-12.4% at ss_cold, 15-33% at ff_hot (was 44% at tt); Ceq 592 fF at tt, 27 C (`signoff sim ... ring --corner X`, ring commit b43163e); ring attempt 2 (high-VT pull-ups, dead-band buffer): 11.9-12.6% at tt, 10.6-11.0% at ss_cold, 13.4-15.7% at ff_hot; Ceq bow at 35 C -0.12%, -0.01%, -0.69% (ring bench, schematic) | nearly met: 15.7% and a 0.69% bow at ff, 70 C |
| R-3 logarithmic TC steps | offset bench prints every step, the span and the largest step over codes 3-28 | two-sided binary array on a base of 6 units (drift attempt 3): codes 0-31 reach 103-240 mV, steps 3.42-5.45 mV over codes 3-28 at tt; 98-229 mV and 3.11-5.80 mV at ss_cold; 115-264 mV and 3.24-5.61 mV at ff_hot (`signoff sim ... offset --corner X --samples 0`, schematic, commit 4affaee). The base of 15 gave 63 mV of span in steps of at most 3.0 mV, which no corner but tt could use | open: the steps exceed 3 mV; the wider reach was chosen so that every corner lands on a code |
| R-4 range ratio at fast corners | range_ratio row; `mirror_ratio` row (50 samples); ring bench's low minus high Ceq | mirror ratio moves 0.067% between ranges at 3 sigma (limit 0.3%, clean-clone run); ring Ceq low minus high +0.48% at tt, 27 C, +1.58% at tt, 70 C, +1.67% at ff_hot, 27 C; range_ratio 3.920 at tt, 3.911 at ss_cold, no value at ff_hot (clean-clone run); ring attempt 2: Ceq range difference at most 0.57% at tt, 0.30% at ss_cold, 1.47% at ff_hot (ring bench); osc bench at tt with it 3.927 (schematic); whole circuit at every corner: see the README's table; clean-clone run of commit cf9bc22: 3.927 (tt), 3.913 (ss_cold), 3.966 (ff_hot); range ratio attempt 3 (the string's tap at R/4.06, the zero resistor halved in the high range), osc bench with a 10 us ramp on the merged extraction: 3.972 (tt), 3.959 and 3.978 (ss_cold at 0 and 27 C), 4.007 and 3.962 (ff_hot at 70 and 27 C) (`signoff sim ... osc --corner X --at tramp=10u`, commit 1298fa0); CI figures in the README's table | met at every corner in the bench runs of commit 1298fa0 |
| R-5 zero-current state after start | osc bench at the R-5 crossing (ss, 0 C, 1.62 V, res and cap low; scratch corner); restart row | the precharge's switch now latches off before its capacitor is grounded: the crossing runs at 44.58 kHz from 2.0 ms through RANGE up and back (scratch `signoff sim ... osc --corner r5`); VRING's peak 0.755 V against 0.646 V final | answered for the precharge's fault; the overshoot is not reduced, and the osc bench's post-processing can't time this start inside its window |
| R-6 array leakage at ff, 70 C | `benches/core_leak.sp` (design run) | 52.6 pA on DL: 1.14 mV of Vos at ff_hot with the base of 6 units (1.39 mV with 15; target 0.5 mV), the same within 0.03 mV at gmin 1e-15 S (`signoff sim ... core_leak --corner ff_hot --schematic`, commit 4affaee) | open (pending `core-leakage`) |
| R-7 typed-in operating point | offset bench | the bench now runs the loop with the real string, core, filters and start-up (a diode NMOS stands in for the ring) and clamps the core at that point; code margin 12.5 at tt without mismatch | built; trim_coverage as in CI's table |
| R-8 CI time | CI log prints each configuration's time; drift points of a stage in parallel (five at once), each stopped at the first look where it has settled | the clean-clone `signoff run` of commit 3870277 took 3986 s for its rows on 8 cores; the offset bench's 50 samples now solve a loop each; the clean-clone `.ci/run` of commit cf9bc22: 4610 s in all, 4327 s of it for signoff/drato.toml and 270 s for signoff/drato_core.toml; drift bench at tt (`signoff sim` of a scratch copy with `--workers 2`, merged extraction): 19 runs of 31.4 simulated ms, 1825 s wall and 2895 s CPU with runs of a fixed length; 20 runs of 21.3 ms, 1345 s and 2259 s when each run stops once settled and resumes from the state nearest in temperature, then code, with a ramp at 70 C for the hot probes. The stages' longest runs add up to 10.6 ms before and 7.35 ms after, about 1100 and 790 s with five workers from the same runs' times (6.45 ms at ss_cold). Tried on one settled point (tt, 27 C, 1 ms): a step limit of 0.4 or 1 us instead of 0.2 us saves nothing and moves F by -88 and -242 ppm; reltol 5e-4 or 1e-3 runs 1.8 to 2.1 times faster, but its 10-period windows scatter by 100 ppm instead of 5; vntol 1e-6, trtol 14 and the KLU solver change the time by 8% or less; the deck keeps its step and the configuration's options; clean-clone `.ci/run` of commit 83651fd: 3716 s for signoff/drato.toml's rows, about 66 minutes in all, after the offset bench's servo (9 to 30 s a sample, was 96 s), drift runs that stop once settled (1935 to 2103 s a corner on the loaded machine), line and power benches cut to about half and a third of their steps, and the osc bench's high range cut to 0.6 ms; clean-clone `.ci/run` of commit 26e15ff, empty HOME, machine otherwise idle: 47 minutes in all, 2601 s for signoff/drato.toml and 168 s for signoff/drato_core.toml (the run of 83651fd shared the machine with two scratch ngspice runs); the model and calibration benches added: see C-5 | open (pending `ci-time`) |
| R-9 unsettled drift points | drift bench: a point counts when two consecutive 10-period windows agree within 100 ppm; ngspice halts every 0.05 ms of simulated time and the run stops at the first look where the rule holds, failing at 3.6 ms (4.6 ms from the ramp); the log prints each point's settling and run length | first cut at tt: the old bench's 35 C point read 32089.6 Hz, the settled one 32159.6 Hz (final windows 32166-32168 Hz); box 201.7 against 234.9 ppm/C | built |
| P-1 drift targets | ring bench, `tools/eq7.py` | beta 2.19e-3 (tt), 1.77e-3 (ss_cold), 2.57e-3 (ff_hot); Ceq rise 0-70 C +4.1% at tt with Ceq(35) 1.07% below the mean of the ends; ring attempt 2: beta 3.28e-3 (tt), 2.71e-3 (ss_cold), 3.71e-3 (ff_hot), worse; Ceq rise 0-70 C 0.84% at tt, bow at 35 C -0.12% | open: the bow is met at tt and ss_cold; beta is missed further |
| P-2 TC span and steps | offset bench | see R-3 | open: reach met at every corner, steps up to 5.8 mV |
| P-3 RANGE-edge charge | ring bench: VRING step on a RANGE edge with VRING fed from a current | 27-30 mV at tt, 29-33 mV at ss_cold, 25-27 mV at ff_hot (target 30 mV); ring attempt 2: at most 21.1, 21.6, 19.3 mV at tt, ss_cold, ff_hot | met |
| P-4 restart | restart row (PG held at VDD for 0.3 ms, then released) | 0.72, 0.58 and 1.02 ms at tt, ss_cold and ff_hot (`signoff sim ... restart --corner X`, start commit 7ef0112); the start cell draws 0.22 nA in the low range, 0.72 nA in the high range ; after the start cell's copy moved to the mirror's 2/8 unit (commit 848925c): 0.35 ms at ss_cold and 1.11 ms at ff_hot (`signoff sim ... restart --corner X`; tt not rerun); clean-clone `.ci/run` of commit 26e15ff: 0.36, 0.32 and 0.48 ms at tt, ss_cold and ff_hot | met for a dropout in which O1 keeps its charge; a restart from a discharged O1 without a ramp rests on a leakage pull-up and takes seconds (pending `restart-discharged`) |
| P-5 trim order cost | drift bench: FT from one measured F and the string's R(FT), the code and its neighbours in parallel | 16 runs a corner in five stages (first cut at tt); drift attempt 3 on the merged extraction: 20 runs in six stages at tt, 16 in five at ss_cold (the code at the rail needs no neighbour), a run 0.75 to 1.25 ms after a resume (`signoff sim signoff/drato.toml drift --corner tt` and `--corner ss_cold` on a scratch copy with `--workers 2`, merged extraction) | built |
| C-1 drift misses at every corner | drift row on the merged extraction; `tools/eq7.py` prints the split of revision 3's budget (ring with a PTAT offset, the offset's own law at the fractional code, the whole code, the whole circuit given with --measured-ppm) | 238.7, 276.3, 312.2 ppm/C at tt, ss_cold, ff_hot (clean-clone `.ci/run` of commit 8b2172a); ring attempt 4 (both edges starved by NMOS-set currents) brought beta to 1.06e-3 to 1.44e-3/K, but bends Ceq, misses the non-MIM share, the range difference and the RANGE step, and gives no balanced offset at tt and ff_hot (ring bench, schematic; docs/failures.md) | open (pending `drato:spec:drift`, `ring-targets`) |
| C-2 code chosen at a non-final FT | drift bench: TC and its neighbour towards D = 0 at the final FT, FT again if the code moves; the log prints `d_final_hz` against `tc_step_hz` (`tools/drift.py`, check_tc; `tests/test_drift.py` on a stand-in whose best code moves with FT, in both signs of the slope) | clean-clone `.ci/run` of commit 1f36924: ff_hot moved from TC 4 to 3 at FT 61 and ended at FT 62 with D = 25.7 Hz against a step of 296.1 Hz (264.7 ppm/C, was 312.2); tt moved from 17 to 18, D = 38.2 Hz against 168.2 Hz; ss_cold stays at TC 31, the array's end, D = -291.1 Hz | built; D within half a step at tt and ff_hot; ss_cold railed |
| C-3 restart after a discharged loop | restart row | a dropout with O1 charged: 0.32 to 0.48 ms (clean-clone run of commit 8b2172a); a scratch copy of the bench with a second dropout that empties PG's loop, O1, the compensation node and VRING: no clock within 5 ms at tt, ss_cold, ff_hot; the compensation node held at 0.32 VDD for 0.5 ms after the release restarts it in 0.62 ms (tt) and 0.97 ms (ss_cold) (scratch runs, docs/failures.md) | open (pending `restart-discharged`): no trigger without a supply edge yet |
| C-4 power margin | power row; the power bench prints the split by block | 315.47 nW at tt: the mirror's string branch 87.5 nW, its ring branch 87.4 nW, the rest of the core's supply (the OTA's tail and diode branch, the level shifter's VRING load) 109.0 nW, the level shifter's supply 29.6 nW, the start-up 2.0 nW, the other blocks' supply pins under 0.03 nW (`signoff sim signoff/drato.toml power --corner tt`, merged extraction) | row met; the 288 nW aim is not |
| C-5 CI time | CI log prints each configuration's time | clean-clone `.ci/run` of commit 8b2172a: 5721 s (95 minutes) with scratch runs beside it; of commit 1f36924 on an otherwise idle machine: 3560 s of rows and 365 s of planted faults for signoff/drato.toml, with block runs reused between the model and calibration benches (33 reuses), the startup row's osc runs without the high range and three drift workers a corner; signoff/drato_core.toml 221 s run apart on the same commit (docs/failures.md, CI time) | open (pending `ci-time`): over 60 and 45 minutes |
| C-6 schematic and extraction disagree by 9.7% | osc bench and offset bench on both views | the gap came from ngspice's mode, not the view: the review's deck ran without the kit's `ngbehavior=hsa`, and ngspice then binned each multi-finger group by its total width (schematic core outside the mode: 35.994 kHz, 3.8964; in the mode: 32.819 kHz, 3.9725; merged extraction: 32.821 kHz, 3.9724, osc bench at tt); `benches/drive.inc` now stops a run outside the mode by name. A second gap off tt came from the merge, which fused unit instances (the load mirror's three w = 1 outputs into one w = 3): the offset at ss_cold 163.01 mV merged against 160.86 schematic, at fs 27 C 171.62 against 167.76; with `tools/merge_fingers.py --schematic` they read 160.86 and 167.76, and the whole circuit at fs, 27 C 32.487 kHz against the schematic's 32.486 kHz (scratch `signoff sim` runs, offset and osc benches); 0.57 mV remains at ff_hot (188.51 against 189.08 mV), not isolated | answered; the rows are judged on the merged extraction (README) |
| C-7 high-range line at ss, 0 C | line_sensitivity_high row | 8,836 ppm/V with switches at the string's top (scratch); 402 ppm/V with them low, three 0.42 um fingers (clean-clone `.ci/run`, commit 7802a5b) | met |
| T-1 needed Vos | `tools/eq7.py` prints `needed_vos_mv` and `needed_code` at each corner | PTAT offset that balances F(0) and F(70): 158.6 mV at tt (code 12.6), 211.7 mV at ss_cold (code 25.9), 110.0 mV at ff_hot (code 1.5, outside codes 3-28) (`tools/eq7.py --ring` on the model bench's ring block runs at 0, 27 and 70 C, `--offset` on its offset block runs at the same temperatures, `--r-mohm 38.8 --trim-khz 32`, the corner's sheet resistance, `--measured-ppm` the drift row; block logs of the clean-clone `.ci/run` of commit 8b2172a, merged extraction of the core) | open: ff_hot outside codes 3-28 |
| T-2 the targets add up | `tools/eq7.py` prints `split_ring_ppm_c`, `split_bend_ppm_c`, `split_step_ppm_c`, `split_extraction_ppm_c`, and the ring's beta, VRING bow, Ceq slope and bow and Ceq VRING (`tests/test_eq7.py` on known rings and offsets) | split of the measured drift (ring with a PTAT offset + the offset's own law + the whole code + the whole circuit): tt 170.2 + 40.9 + 0.9 + 26.8 = 238.7 ppm/C; ss_cold 199.5 + 58.3 + 9.9 + 8.5 = 276.3; ff_hot 239.2 + 32.6 + 17.0 + 23.4 = 312.2 (budget 100 + 9 + 12 + 17 + 12). Ring: beta 3.37e-3, 2.77e-3, 3.79e-3/K; VRING bow 3.4, 2.2, 6.0 mV; Ceq slope 1.3e-4, 0.7e-4, 3.9e-4/K, bow 0.12, 0.07, 0.87%. Offset at the balancing code: bend -1.3, -2.0, -1.0 mV at 35 C (target 0.3 mV), TC step 3.5, 7.2, 4.7 mV (target 3 mV) (`tools/eq7.py --ring` on the model bench's ring block runs at 0, 27 and 70 C, `--offset` on its offset block runs at the same temperatures, `--r-mohm 38.8 --trim-khz 32`, the corner's sheet resistance, `--measured-ppm` the drift row; block logs of the clean-clone `.ci/run` of commit 8b2172a, merged extraction of the core) | open: the ring's share and the bend miss at every corner |
| T-3 power follows Ceq VRING | ring bench; `tools/eq7.py` prints `ring_ceq_vring_pc` (low range, 35 C, at the balanced working point); power split (C-4) | ring attempt 2 in the circuit: Ceq VRING 0.377 pC (0.578 pF at 0.652 V, high range, tt); low range at 35 C 0.367, 0.483, 0.272 pC at tt, ss_cold, ff_hot (T-2's runs); ring attempt 4: 0.46 pC (high range, tt) | open: over 0.34 pC |
| T-4 tail current and DL's leakage | core leakage bench | 52.6 pA at ff, 70 C with the tail at I (commit 4affaee) | open (pending `core-leakage`); the tail stays at I |
| T-5 within half a step | drift bench log: `d_final_hz`, `tc_step_hz`, and whether D lies within half a step | see C-2 | built; ss_cold's code is at the array's end |

# Review table

Each finding of the design review of the plan (DR-1 to DR-13) and of its second reading (S-1, S-2), the
test or run that answers it, its figure and its state. The failing cases themselves are recorded in
`docs/design_review.rst`. Figures come from the schematic netlists at tt, 27 C, 1.8 V, default codes, unless
a line says otherwise, and name the command that made them.

| finding | test or run | figure | state |
|---|---|---|---|
| DR-1 drift from eq. 7, not R alone | `make ring` (ring alone); drift row (`signoff run`) | VRING for 32 kHz: 0.543, 0.502, 0.440 V at 0, 27, 70 C (-1.47 mV/K, three times the plan's slope); eq. 7 best box about 190 ppm/C (model of eq. 7 with the ring's figures); drift row: see the README's table | open: the drift row misses 150 ppm/C, see `docs/failures.md` |
| DR-2 ratio with temperature | range_ratio row at every corner; tap_ratio row | range ratio 4.061 at tt, 4.015 at ss_cold, 4.365 at ff_hot (clean-clone `signoff run`, osc bench); string ratio 3.996 to 3.998 over all 64 FT codes at tt (`signoff sim ... tap --corner tt`) | open: missed at ff_hot (`docs/failures.md`); the ratio at 0 and 70 C at tt is not run yet |
| DR-3 reach of the one-sided array | drift row (chosen code, fails at code 0 or 31); trim_coverage row | 50 mismatch samples at tt: Vos at code 10 from 80.8 to 88.9 mV, worst margin 8.47 codes (clean-clone `signoff run`, offset bench); drift probes: code near 12 at tt, above 31 at ss_cold, 0 at ff_hot | trim coverage met; the reach across corners is not (`docs/failures.md`, drift attempt 2) |
| DR-4 FT reach | function_corners row; FT step at each corner's code | FT LSB 1.48% of R at FT = 0 (DC run of the string at tt) | function_corners in the README's table; calibration rows not built yet |
| DR-5 body effect on Vos | line_sensitivity row | 546, 1525 and 264 ppm/V at tt, ss_cold and ff_hot (clean-clone `signoff run`, line bench) | met |
| DR-6 level-shifter charge and current | `make lsbench`; power row prints the level shifter apart | VRING charge 1.7953 fF at 1.62 V and 1.7957 fF at 1.98 V (0.0003 fF of change); level shifter 18.2 nW of 168.9 nW in the high range (`signoff sim ... power --corner tt`) | met at tt |
| DR-7 start-up on a RANGE switch | `make loopopen` (loop broken at PG); osc bench settling after each RANGE edge | settling 0.36 ms up, 0.52 ms down (`signoff sim ... osc --corner tt`) | the start cell does not fire on a RANGE switch; the open-loop run (`make loopopen`, tt) finds the restoring crossing in each range and a second one at a few pA, the zero-current state that the precharge leaves (`docs/failures.md`) |
| DR-8 off-switch leakage | a DC leakage bench at ff, 70 C over all FT codes | none yet | not built yet (pending `leakage`) |
| DR-9 calibration sequences | logic bench | none yet | not built yet (pending `controller`) |
| DR-10 ring operating point derived | `make ring` | 32.4 kHz at tt with R = 49.7 MOhm at FT 25, derived from the ring's charge per cycle 0.52 pF at 0.5 V | answered |
| DR-11 calibration on transistors | calibration_transistors row | none yet | not built yet |
| DR-12 CI time | CI log prints each configuration's time | whole-circuit transients cost 2 to 4 CPU minutes a simulated ms in the low range and about four times that in the high range; a clean-clone run with the longer timelines of an earlier commit had not finished after 60 minutes, so the timelines were shortened | open: CI exceeds the 30-minute aim |
| DR-13 resistor coefficient | `tests/test_xhigh_tc.py` | R at 0, 27, 70 C at typical, high and low passives within 0.1% of the kit's tc1, tc2; a mismatch sample differs by -0.58% | met |
| S-1 trim order | drift row, calibration rows | none yet | open: TC is chosen at the default FT until the calibration exists (pending `trim-order`) |
| S-2 tap at every FT code | tap_ratio row at every corner | 3.996 to 3.998 over 64 codes at tt | met at tt |

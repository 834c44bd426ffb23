# Design failures

Each failure met while building DRATO, with its cause and its fix. Attempts at a row that is still unmet
are numbered, since a row may only stand as out of reach after three recorded attempts.

## Ring: held at its DC point, it never oscillates
The first ring-alone runs forced VRING from a DC source, and the operating point put every stage at its
switching threshold, where a noiseless simulator leaves it. Fix: every bench brings VRING or VDD up from
zero with a ramp, so the stages start from unequal states (`benches/ring_alone.sp`, all whole-circuit decks).

## Ring-alone sweep: temperature silently stayed at 27 C
`option temp` set before `alterparam` and `reset` was undone by the reset, which reloads the deck with the
corner's `.temp`. All three temperatures then gave the same table. Fix: set the temperature after each reset.

## Resistor coefficient: a second definition of the kit's subcircuit broke the deck
The kit's `sky130_fd_pr__res_xhigh_po` holds `.param` lines. A copy read ahead of the kit's own made ngspice
stop with "Mismatch: 17 formal but 3 actual params". Fix: `tools/xhigh_tc.py` writes the copy under a new
name and a one-line subcircuit of the kit's name with no `.param` lines that calls it, which ngspice then
keeps as the first definition.

## Resistor string: false DC solutions
An operating point of the string at some FT codes (8, 13, 20 and others at tt) landed on a state with the tap
near 3.9 V and a lower node near -1.9 V, in which an off trim switch carries breakdown current. A DC sweep
from 0 V jumped to the same state at 0.25 V. Fix: the tap bench ramps the supplies and VRES from rest and uses
a transient with no operating point; the whole-circuit benches already start from a supply ramp at 0 V.

## Drift, attempt 1: the ring's VRING slope is three times the plan's
The plan set the best-code drift box at 92 ppm/C for VRING falling 0.5 mV/K at a fixed frequency. The ring
as built (low-VT PMOS L = 6 um, NMOS L = 1 um, 60 fF a stage) needs 0.543, 0.502 and 0.440 V for 32 kHz at
0, 27 and 70 C (`make ring`, schematic, tt): -1.47 mV/K, and its charge per cycle rises by 8% over the range,
curving upwards. Eq. 7 with these values and the kit's resistor coefficient gives a best box of about 190
ppm/C at Vos = 86 mV (x = 0.17), before quantization: above the specification's 150 ppm/C. Longer pull-ups
or a standard-VT NMOS pull-down at a higher VRING flatten the slope only a little (-1.1 mV/K at VRING = 0.65 V)
and double the charge per cycle, which the 320 nW power row can't afford in the high range. The drift row
stays pending; the next attempts are a ring whose charge is dominated by the MIM capacitors and a pull-up
nearer moderate inversion.

## Range ratio, attempt 1: 4.36 at ff_hot
At ff, 70 C, 1.98 V the high range runs 4.36 times the low range (tt 4.06, ss_cold 4.01; CI's `signoff run`,
schematic). The ring alone at ff, 70 C with VRING held at 0.45 V draws 0.629 pF of charge per cycle in the
low range against 0.585 pF in the high range (a scratch run of `benches/ring_alone.sp`'s circuit), so at four
times the current the high range runs 4.21 times faster. The output buffer accounts for about a sixth of it,
and longer range switches (L = 2 and 4 um in place of 0.15 um) changed nothing, so switch leakage is not the
cause. The row stays pending; the next attempt scales every current that does not follow RANGE (the buffer
and the crowbar of a leg at a slow edge) with the range, and measures the charge per cycle leg by leg.

## Drift, attempt 2: the TC array can't cover the corners
CI's drift bench (two probe codes at 0 and 70 C, schematic, restored resistor coefficient) gives F(0 C) -
F(70 C) = -812 and +235 Hz at codes 6 and 14 at tt, so the code lands near 12; at ss_cold it is -2354 and
-1535 Hz, so the code rails above 31; at ff_hot +3229 and +4599 Hz, so the code lands at 0. The compensation
depends on the corner far more than the array's reach (DR-3 sized it for +-35 mV about code 10). The
corner spread comes with the ring's steep VRING(T): x = Vos/VRING moves with the corner's VT. The row stays
pending with these figures; the next attempt is the ring of attempt 1 above and a larger design x.

## Drift bench: the kit's inverters were missing from its decks
The first drift runs stopped at once with "unknown subckt: sky130_fd_sc_hd__inv_1": signoff's netlist for a
command bench holds the project's cells only, while plain decks get the kit's cells from signoff. Fix:
`tools/drift.py` includes the kit's standard-cell netlist itself, and fails when it is missing.

## CI time: the first timelines did not fit
The first clean-clone `signoff run` had finished only the oscillator's corner runs, the line, power and
offset rows and part of the drift search after an hour: a whole-circuit transient costs 2 to 4 CPU minutes
a simulated ms in the low range and about four times as much in the high range. Fix: shorter windows in
the osc, loop, tol and drift benches (each still settles before it measures), the TC code from two probe
codes instead of a bisection, and no drift check at a railed code.

## Tolerance bench: its figure did not print
The tol deck computed the default run's frequency as a vector, and the second, tighter transient made a new
plot in which that vector was not seen, so f_shift_pct failed. The crossing times that both runs printed
give 32393.5 and 32393.9 Hz, a shift of 0.0013% (`signoff sim signoff/drato.toml tol --corner tt`). Fix:
the default frequency is kept in a string variable across the second run, checked on a small deck.

## Start-up: the kick alone left the loop dead
The OTA's compensation node (17 pF) can only be charged by the OTA's own 2 nA, which takes about 5 ms from
0 V, so a kick on PG alone did not start the loop. A capacitor to VDD latched it at high current, and a fixed
split to VDD moved F by +118% on a 0.36 V supply step. Fix: a 6.5 pF capacitor from VDD precharges that node
to about 0.27 VDD during the ramp, and the OTA's current then takes it over; the kick in drato_start is kept
weak, since a strong one made start-up slower (2.3 to 3.3 ms).

## Open-loop run: two crossings in each range
`benches/core_open.sp` finds the restoring crossing at the working point and a second one at a few pA, the
zero-current state that the precharge leaves. The first version solved the string at DC, landed on a false
VRES of -0.50 V and saved none of the error currents; it now starts from a supply ramp.

## Offset: not equal in both ranges
Vos is 4.5 mV higher in the high range at tt (6.5 mV at ss_cold, 1.5 mV at ff_hot), which moves the range
ratio by about -1%. The plan assumed it equal (DR-2). At ff, 70 C the array's drain junctions leak about 50 pA,
which lowers Vos by about 2.4 mV there only. A maximum step of 0.5 us settled one run at 24.7 kHz instead of
29.1 kHz, so every bench of the whole oscillator keeps it at 0.2 us or less.

## Ring: short low-VT pull-ups leak
In the redesigned ring a `pfet_01v8_lvt` of 0.42/0.35 um passes 1.3 nA at VSG = 0 at 27 C and 10 nA at
70 C (tt), against about 10 nA a leg, so the non-MIM share of the charge per cycle was 27% and 50% at 27
and 70 C. Cause: the low-VT PMOS threshold rolls off at short channel length. Fix: L = 1 um (55 pA at
70 C, tt). At ff, 70 C it still leaks about 1 nA, which stays open (R-2).

## Ring: one inverter a stage on banked units does not scale by four
With one inverter a stage fed by 1 + 3 banked units, the high range ran only 2.55 times faster at the same
VRING, and the VRING for 128 kHz sat 44 mV above the one for 32 kHz (tt, 27 C, ring bench). Cause: the
trip points move by n UT ln 4 with the current. Fix: four legs a stage, each an inverter on its own unit,
so each leg carries the same current in both ranges (VRING within 3 to 9 mV between the ranges).

## Ring bench: the first periods after the ramp run fast
The first three periods after VRING's ramp run up to 10% fast (33.7 against 30.47 kHz at 0.62 V, tt), which
moved the charge per cycle by 4% and gave a false low-minus-high difference of -3.8%. Fix: the bench
measures from the fourth rise.

## Ring: the kit's models stop at L = 20.2 um
An L of 50 um found no model bin ("could not find a valid modelname"). Fix: series stacks of shorter
devices, as in the footer's three 17 um low-VT NMOS.

## Ring, attempt 1 on beta: VRING still falls 2.2e-3/K
The redesigned ring needs 0.664, 0.626, 0.568 V for 32 kHz at 0, 27 and 70 C at tt: beta 2.19e-3/K (1.77e-3
at ss_cold, 2.57e-3 at ff_hot) against the plan's 1.0e-3 (ring bench, schematic). Cause: a stage's delay
ends where the next stage trips, and the trip points are MOS thresholds with slopes of 1 to 2 mV/K; the
low-VT PMOS header adds a current coefficient of about 1.9e-2/K at 0.55 V. A header of L = 1 um (only
falling edges set the period) gave 2.0e-3, a single inverter a stage 2.34e-3. Not tried yet: a trip set
by a ratio of VRING, or headers mirrored from a low-VT NMOS reference at VRING.

## Core: the offset bench's loop settled at a false point
The working point solved at DC with the string present landed on a false VRES of 2.1 V, or in the
zero-current state, and each DC point took 2.5 times longer. Fix: the bench takes the working point from
the end of a 3 ms transient started from held guesses (PG relative to VDD), checks that it moved less than
0.5 mV over its last 0.5 ms, then clamps the same core there.

## Core: a load-mirror ratio of 19 emptied the loop
With the array's ratio made mostly by a 1:19 load mirror, O1 fell 19 times faster than it rose; after the
ramp's VRES overshoot O1 went to 0 V, PG rose and the loop fell into zero current (tt from a ramp, ff_hot
from a guess). Fix: a load mirror of 3 and most of the ratio in the VRING-side unit's width (36 fingers).

## Core: the array's drains still leak at ff, 70 C
With shared drains the VRING side's drain node DL still leaks 65 pA at ff, 70 C against 1.33 nA, 1.92 mV of
Vos (target 0.5 mV; `benches/core_leak.sp`). Cause: the VRING side is about 108 times wider than the VRES
side for the same current. Open (R-6): more current per width costs power.

## Start-up, R-5: the precharge emptied the compensation node
At ss, 0 C, 1.62 V with low R and C, the precharge's control PS stalled at 0.55-0.62 V while its inverted
copy rose, so xs2 grounded the precharge capacitor while xs1 was still half on, and oc and O1 drained from
0.47 V to 0 V in 0.4 ms. The loop lost its current although VRING - VRES was 0.25 V. Fix: a latch NMOS
pulls PS to VSS as soon as its inverse rises, and xs2 is long (L = 8 um), so it grounds the capacitor only
after xs1 is off. The crossing then runs at 44.58 kHz through RANGE up and back (scratch corner, osc bench).

## Start-up, P-4: a leakage pull-up can't restart a discharged loop in 5 ms
Off-device leakage spans about four decades between ss, 0 C and ff, 70 C (low-VT PMOS 8.3 pA to 231 nA,
standard 0.08 pA to 1.5 nA, high-VT 0.04 to 5.4 pA, kit models), and a kick that the copy current sees is
held down to a few pA. No pull-up both restarts within 5 ms at ss, 0 C and stays below the copy current at
ff, 70 C. The start cell keeps a static high-VT pull-up, so no DC state holds the kick off, but it is a
backstop of seconds. A restart after a forced dropout works (restart row) because O1 keeps its charge, and
nothing discharges O1 after start any more. Open (pending `restart-discharged`).

## Integration: the larger offset slowed the clock by a quarter
The two-sided array puts the design offset near 166 mV (x = 0.28 at VRING 0.60 V) against 84 mV before, so
(1 - x) fell and the whole circuit ran at 24.69 kHz at the default codes TC 16, FT 25 (tt, a low-range
scratch deck of the osc bench's circuit). Fix: every string segment scaled by 0.7716, so R_min is 27.9 MOhm
and the LSB stays 1.5% of it; the same deck then gives 32.41 kHz and tap_ratio stays 3.996 to 4.000.

## Drift bench: the first cut's points were read before settling (R-9)
The first cut at tt gives 234.9 ppm/C at TC 12, FT 25 (31.650, 32.000, 32.160, 32.097, 31.635 kHz at 0, 17.5,
35, 52.5, 70 C) from the settled trim-order bench, where the earlier bench, reading each point 0.4 ms after a
resume, gave 201.7 ppm/C at the same code: its 35 C point was 0.22% low. Both runs are `signoff sim ...
drift --corner tt` of the first cut's cells in a scratch copy. Fix: the settled-window rule of the drift
bench. The first cut's drift attempts 1 and 2 above were judged by the earlier bench.

## Design calculation: a PTAT offset from one temperature is not enough
Eq. 7 with the ring at five temperatures and Vos taken as PTAT from the 27 C offset run gave a best box of
196 ppm/C on the first cut at tt, 39 ppm/C below the whole circuit's 235. With Vos from offset runs at 0, 27
and 70 C (77.26, 84.11, 96.76 mV at code 10, each about 0.7 mV above PTAT at the ends) it gives 219 ppm/C.
Fix: `tools/eq7.py` interpolates Vos through the offset runs it is given.

## Drift, redesign attempt 1: 310 ppm/C at tt, not measured at the corners
The redesigned circuit (ring b43163e, two-sided array, start-up with the precharge latch, string scaled by
0.77) in the trim order of the drift bench (clean-clone `signoff run`, schematic): at tt FT 25 to 27, TC 15
(F(0) - F(70) = -23 Hz), FT stays 27, and 31.424, 32.0, 32.115, 32.060, 31.447 kHz at 0 to 70 C give 310
ppm/C, worse than the first cut's 235. At ss_cold F(0) - F(70) is -3347 and -2219 Hz at the probes 8 and 23,
so the code rails above 31. At ff_hot the point at TC 23, 70 C did not settle within 100 ppm in 3.6 ms, and
TC 8 gave 33.86 kHz at 0 C against 24.06 kHz at 70 C. Causes: the new ring's VRING still falls 2.2e-3/K
and its charge per cycle bows 1.07% below the mean of its ends at 35 C, while the larger design offset
(x about 0.28) magnifies VRING's slope in (1 - Vos/VRING); at ss_cold the needed offset is beyond the array;
at ff, 70 C the ring's charge per cycle rises about 25% from 0 C (leaking off legs) and the loop settles
over milliseconds. Eq. 7 was not run on the new blocks before this whole-circuit run, against the plan's
order. Next attempt: eq. 7 with the new ring and offset tables at each corner first, then a ring whose trip
is set by a ratio of VRING.

## Range ratio, attempt 2: the redesign moves it below 4 at tt and ss_cold
With the redesigned ring the osc bench gives 3.920 at tt and 3.911 at ss_cold (limit 3.92 to 4.08), where
the first cut gave 4.061 and 4.015; at ff_hot the low range has not settled by the end of its window (it
swings between 13 and 46 kHz over the first 2.5 ms, and settles near 25 kHz after RANGE goes back, against
113.7 kHz in the high range, a ratio near 4.5). Clean-clone `signoff run`, schematic. Causes: the string's
tap is exactly R/4, so the ratio follows the ring's charge per cycle in the two ranges; the ring alone gives
the low range 0.5% more charge at tt, 27 C, and 1.7% to 8% more at ff_hot, from the off legs' leaking inner
nodes, and the high range's VRING sits 3 to 9 mV lower. The row stays pending.

## Osc bench: its window is shorter than the start-up row's limit
The osc bench switches RANGE up at 2.5 ms, so a start-up from a 1 ms ramp is measured only if it ends
within 1.5 ms of the ramp's end, while the startup row allows 5 ms. With the redesign, tt from a 1 ms ramp
gives no value in that window (13.8% off at 2.5 ms), and 2.01 ms with RANGE moved up to 5 ms
(`signoff sim signoff/drato.toml osc --corner tt --at tramp=1m`, scratch copy, schematic). Not yet fixed:
a longer timeline adds about 2.5 simulated ms to each of the bench's twelve corner runs, and ss_cold and
ff_hot were not rerun with it.

## Design calculation on the redesign: F bows 2.2% at tt, falls 18% hot at ff, and no code reaches ss_cold
Run: `tools/eq7.py` on the ring bench (`signoff sim signoff/drato.toml ring --corner C`) and on the offset
bench without mismatch at 0, 27 and 70 C of each corner's process, supply and passives (scratch corners in a
copy of the configuration, outside CI), string at 38.3 MOhm (FT 25), schematic, circuit of commit 2919717.
The calculation first could not read the offset bench's table at all: the bench had moved to a `vos_mv`
column with steps beside it, and the reader still looked for the first cut's `vos` in volts. Fix: the
reader takes both, with a test case from the redesign's own log (`tests/cases/eq7_offset_mv.txt`).

| corner | code chosen | predicted box | F at 0 / 35 / 70 C (Hz) | with a continuous code |
|---|---|---|---|---|
| tt | 16 | 324 ppm/C | 31847 / 32547 / 31817 | 251 ppm/C |
| ss_cold | 31 (rail; F(0) - F(70) = -941 Hz there) | 551 ppm/C | 23791 / 24540 / 24732 | no code cancels the slope |
| ff_hot | 0 (rail; +10.1 kHz at code 15) | 2771 ppm/C | 44051 / 43523 / 36154 | no code cancels the slope |

At tt the calculation agrees with the whole circuit's redesign attempt 1 (310 ppm/C at TC 15) within
14 ppm/C, and so holds on the redesign too. Causes, from the same block runs: (1) F bows up at mid
temperature, 2.2% at tt: the ring's Ceq lies 0.7% below the chord of its ends at 27 C and 1.07% at 35 C
(0.5856, 0.5915, 0.5934, 0.6119 pF at 0, 27, 35, 70 C), VRING falls 2.2e-3/K so Vos/VRING curves, and the
resistor's tc2 adds about 0.3%; the bow alone is 251 ppm/C. (2) At ff_hot the ring's charge per cycle
climbs steeply above 35 C (non-MIM share up to 37% at 70 C), so F falls 18% from 17.5 to 70 C. (3) At
ss_cold the slope needs more offset slope than code 31 gives. None of this is a loop or bench matter: the
ring's charge per cycle must be MIM-dominated and linear at every corner before a code can meet 150 ppm/C.
Fix under way: ring attempt 2 (its own note).

## Start-up and loop: the redesign's loop settled slowly after a ramp
Cause, from an averaged-ring loop run (scratch, outside CI: core, compensation, string and start cell on
transistors, the ring replaced by its measured average I(VRING) from forced-VRING runs and its 4 pF decap):
two large-signal effects, no small-signal one (no overshoot after a one-LSB FT step at tt, ss_cold or
ff_hot). (1) The start cell's current copy still used the first cut's 0.7/20 units, so it copied 1/457 of
M1 instead of 1/64; its KG node emptied in about 0.65 ms at ff_hot, and the kick held the current high while
VRES overshot, so the OTA drove O1 to 0 V. (2) O1 then recovered through 17 pF at the OTA's adaptive tail
current of a few nA. A third guess, a larger ripple filter on the VRES input so that both inputs lag alike,
failed: the loop ran away to VDD or to zero current in the averaged run, and it was dropped.
Fix: the copy is 16 of the mirror's 2/8 units in series (1/64 of M1), and the compensation has six MOS units
instead of twelve (8.4 pF). Averaged run, 10 us / 1 ms ramp, to 0.2% of VRING: tt 0.47/1.37 ms before,
0.33/1.34 after; ss_cold 0.87/1.77 before, 0.50/1.54 after; ff_hot 1.92/2.77 before, 1.01/1.93 after.
Whole circuit after the fix (schematic, `signoff sim` one bench a corner, commit 848925c): start-up from
10 us / 1 ms ramps 0.88/2.03 ms (tt), 1.01/2.21 ms (ss_cold), 1.61/2.57 ms (ff_hot); loop overshoot after
the one-LSB FT step at most 3.1% (tt), 1.5% (ss_cold), 12.1% (ff_hot), against 62% at ss_cold before;
restart 0.35 ms (ss_cold) and 1.11 ms (ff_hot). The osc bench's low range now runs 2.5 ms past the ramp's
end, so a 1 ms ramp gets the same window as a 10 us one (the row's limit is 5 ms from the ramp's start).
The startup and loop_stability rows are met at the three corners on these runs.

## Core layout: ties only at the row ends break Magic's latch-up rules
The first drawing of `drato_core` (`layout/drato_core.py`) tied each row's well or substrate at its two ends
only. Magic's full rules want every P diffusion within 15 um of an N tap (LU.3: 1408 places in the 93 um array
rows and the 133 um mirror row) and every N diffusion within 15 um of a P tap (LU.2: the load row). The
kit's KLayout deck does not check it. Fix: a tie strip above every row, at most about 3 um from any diffusion.

## Core layout: poly-cut bands of neighbouring rows 0.13 um apart
Each row's gate lanes sit under one npc band; with one lane pitch (0.5 um) between the top lane of one row and
the bottom lane of the next, the bands were 0.13 um apart (npc.2 wants 0.27). Fix: the tie strip now lies
between the rows, 0.6 um from the lanes on either side, and the bands are 0.83 um apart.

## Core layout: array rows on unequal pitches moved the centroids
Rows with more gate lanes were taller, so mirrored rows lay at unequal distances from the centre row and the
TC0 group's centroid sat 0.13 um off the array's centre (`tests/test_layout.py`). Fix: the array's rows share
one pitch, that of the tallest.

## Core LVS: the schematic's wire estimates are ideal capacitors
LVS refused `cells/drato_core.spice` while it held cw_pg, cw_ts, cw_o1, cw_dl, cw_vres and cw_vring. Fix:
the drawn core's schematic drops them; the whole-circuit runs simulate the extraction (layout key in
`signoff/drato.toml`), whose wiring capacitance is Magic's.

## Core extraction: 12 mV more offset than the schematic, from gmin, not from the model bins
The drawn core's offset at TC 16 read 180.7 mV extracted against 168.9 mV on the schematic at tt (ss_cold
170.5 / 159.0 mV; `benches/core_offset.sp`, signoff/drato_core.toml). The first reading blamed ngspice's
model bins: raw ngspice runs pick a pfet_01v8 group's bin by its total w (one 1 um finger 0.746 nA as
w=1..3, 1.095 nA as w=4..7, 0.389 nA from w=8, l = 0.5 um, VSG 0.6 V). That holds only outside the kit's
spinit: signoff runs ngspice with `ngbehavior=hsa`, which bins by w/nf, and a scratch run with `.option
wnflag=1` added moved the core's offset by less than 0.001 mV. The cause is ngspice's gmin (1e-12 S by
default), which it puts across each device's junctions: Magic's flat netlist has one device a finger
(1,974), the schematic one a group, and at VSD near 0.4 V gmin draws about 0.4 pA a finger, against
the VRING side's 2 pA a finger at TC 16. A single pfet_01v8 finger of 1/0.5 um reads a current floor of
0.51 pA at VSD 0.5 V at 0, 27 and 70 C alike, which is gmin's 0.5 V x 1e-12 S. With `gmin=1e-15` in
signoff/drato_core.toml's options, the extraction reads 168.88 mV against the schematic's 168.87 mV (tt,
`signoff sim signoff/drato_core.toml core_offset --corner tt`, with and without `--schematic`). Fix:
gmin 1e-15 S in the core's configuration, with the DC iteration limits raised in the bench so that its
points need no gmin stepping (4 minutes a corner extracted). The schematic's binary weights stand.

## Core extraction: slow to load, and DC below 0.45 V converges only by gmin stepping
The extracted core has 1974 MOSFETs, one a finger. ngspice spends 60 to 90 s expanding it (about 1.7 GB), and
a DC sweep of VRING below 0.45 V needed gmin stepping at every point (ten minutes a run). Fix: the core's
bench sweeps 0.46 to 0.60 V only, around the offset at every corner.

## Whole circuit on the extracted core: nine times slower a step
With the core's layout key in `signoff/drato.toml`, the osc deck at tt (its own run, cut to 1.5 ms in a scratch
copy, one core each) took 670 s instead of 71 s: 73 s of netlist expansion against 2 s, and 591 s of
transient against 68 s for about the same number of time points (11277 and 10924), at 2.4 GB against
0.33 GB. The extraction has 2070 MOSFETs against the schematic's 114. The whole osc bench (four runs of 4.7 ms
a corner) was not run on it. Over 1.2 to 1.5 ms, before the low range has settled, the extracted circuit ran
at 31.39 kHz and the schematic at 33.72 kHz (the schematic's settled row figure is 32.40 kHz at tt).
Wider fingers for the VRING-side unit would cut the devices but not keep the offset: single fingers of
l = 0.5 um at VSG 0.6 V carry 0.746, 0.178 and 0.105 nA/um at w = 1, 4 and 9 um (27 C), and a w = 4 finger's
strength over four 1 um fingers is 0.73, 0.95 and 1.32 at 0, 27 and 70 C: about -10, -2 and +11 mV of Vos
(nUT ln of the ratio), a non-PTAT term the TC code would have to absorb. Not changed. These per-um currents
come from raw ngspice runs outside the kit's HSPICE-compatible mode (see the gmin note above), not rerun.

## Crossings: the low range stops at ff, 70 C, 1.62 V
Runs: the osc bench and the offset bench (`--samples 0`) through `signoff sim` from `[[corner]]`s in a
scratch copy of the configuration, outside CI, schematic, commit 8868d44.

| crossing | osc: low / high range, ratio, start-up | offset bench |
|---|---|---|
| ss, 0 C, 1.62 V, R and C low | 47.31 / 184.19 kHz, 3.893, 0.81 ms | centre 158.8 mV |
| ff, 70 C, 1.62 V, R and C low | low range 11% off its final period at 2.6 ms: no figure | centre 186.9 mV |
| ff, 70 C, 1.62 V, R and C high | no low-range period after 1 ms; the high range runs (52 periods in 1 ms) | loop not settled in 3 ms: no figure |
| sf, 27 C, 1.8 V | 34.11 / 134.32 kHz, 3.938, 1.00 ms | centre 167.7 mV |
| fs, 27 C, 1.8 V | 31.31 / 126.71 kHz, 4.047, 1.31 ms | centre 166.0 mV |

Cause of the stop at ff, 70 C, 1.62 V, high R and C: not the start-up or compensation change, since the
circuit of commit 2919717 stops there too (its osc run: one edge in its low-range window). In the averaged
loop the low range settles at VRING = 0.41 V there, where the ring's leakage is a large share of its
current (ring attempt 2 found the low-VT pull-ups' off current to be the main leak at ff, 70 C). The offset
bench's loop at that crossing settled with twelve compensation units and moved 4.0 mV in its last 0.5 ms
with six; the averaged loop with the measured ring shows no overshoot with either, so the slow settling is
of the bench's diode stand-in and was not pursued further. Open: rerun with ring attempt 2.

Rerun on commit 09a7a7a (the compensation's zero resistor halved by RANGE in the high range, O1's lane
shielded in the core's layout, the string's tap at R/4.06): the osc bench through `signoff sim` from
scratch `[[corner]]`s, outside CI, the drawn core's merged extraction with the other blocks' schematics.
Both ff, 70 C, 1.62 V crossings now run through RANGE up and back; which of the three changes cleared the
stop was not isolated. The offset bench was not rerun.

| crossing | low / high range, ratio, start-up (tramp 100 us) | same at 27 C | start-up, tramp 10 us / 1 ms |
|---|---|---|---|
| ff, 70 C, 1.62 V, R and C high | 19.69 / 79.42 kHz, 4.033, 1.48 ms | 24.02 / 95.46 kHz, 3.974, 1.03 ms | 1.36 / 2.36 ms |
| ff, 70 C, 1.62 V, R and C low | 35.65 / 142.75 kHz, 4.004, 1.15 ms | 42.34 / 167.66 kHz, 3.960, 0.53 ms | 1.05 / 1.82 ms |
| ss, 0 C, 1.62 V, R and C low | 47.79 / 188.48 kHz, 3.944, 0.49 ms | 46.19 / 183.05 kHz, 3.963, 0.60 ms | not run |
| sf, 27 C, 1.8 V | 34.45 / 137.39 kHz, 3.988, 0.55 ms | (the same run) | not run |
| fs, 27 C, 1.8 V | 32.59 / 129.14 kHz, 3.963, 1.20 ms | (the same run) | not run |

At ss, 27 C, 1.62 V with low R and C the low range runs at 46.19 kHz, above the 45 kHz that the
function_corners row allows at the specification's corners; that crossing is none of them.

Calibration at ff, 70 C, 1.62 V with high R and C, on commit 413a1be with the offset bench's second loop
run (`signoff sim` of a scratch copy with the crossing as a `[[corner]]`, the drawn core's merged
extraction, outside CI). The model bench there: 22.31 kHz at the default codes on transistors (the osc
bench's 19.69 kHz above came before the string's span was widened), the model 0.556% under it in the low
range and 0.986% under it in the high range. The cal bench, with its transistor run moved to the crossing:
the controller's search on the model ends at TC 10, FT 7, 32.19 kHz (0.59%), and those codes give 32.22
kHz on transistors (0.70% from 32 kHz; the model 0.10% under it). The trim ranges reach 32 kHz there, with
FT 7 of 63 and TC 10 of 31, so neither code is near its end.

## Ring attempt 2: leakage and buffer charge removed, VRING's slope worse
Cause of attempt 1's bowed and corner-dependent charge per cycle, found with split VRING feeds on a
scratch copy of the ring bench's circuit (schematic, low range, VRING held at the 32 kHz value, six
periods): at ff, 70 C (0.467 V) the ring drew 317 fC a cycle against 207 fC of MIM; the on legs' headers
carried 289 fC, the starved buffer 22 fC (7%), the off legs' headers 5 fC. The low-VT 0.42/1 um pull-up
switch leaks 0.73 nA at VSG = 0 there (dc, same corner; it passes 227 nA at VSG = 0.37 V), and an on
leg's pull-up leaks into its own output while the output is held low, about half of each period: 5 x 0.66
nA / 2 = 52 fC a cycle, a sixth of the charge, growing exponentially with temperature. At tt, 27 C the
headers carried 360 fC against 320 fC of MIM and the buffer 9.6 fC. Any low-VT PMOS passes only 300-450
times its VSG = 0 current at VSG = 0.37 V at ff, 70 C (L = 1 to 16 um, stacks of two or three alike);
a high-VT 0.42/0.15 um one 3400 times (off 1.8 pA, dc).

Change (cells/drato_ring.spice): pull-up switch high-VT 1/0.15 um; pull-down switch low-VT 0.42/0.15 um,
to bring the rising trip down to meet the later falling one; headers L = 10 um and footers 3 x 11 um,
stronger, to pull VRING back down after the high-VT switch raised it by about 0.1 V; the output buffer two
plain inverters with a dead band (high-VT PMOS, standard NMOS), no starving units. The ring bench's VRING
search now starts each temperature beside the last one's VRING (from 0.62 V its secant overshot to 0.39 V
at ff, 70 C) and gives the search's later points twenty periods (one tt point did not start in eleven).

Figures, `signoff sim signoff/drato.toml ring --corner C`, schematic, before (attempt 1) / after:

| figure | target | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| ceq_bow_35 | within 0.3% | -1.07% / -0.12% | -0.15% / -0.01% | -6.66% / -0.69% |
| ceq_rise_0_70 | 0 to 4% | 4.1% / 0.84% | 1.1% / 0.51% | 25.6% / 2.8% |
| non-MIM share, low range, 0 to 70 C | at most 15% | 13.0-16.4% / 11.9-12.6% | 11.4-12.4% / 10.6-11.0% | 15.7-32.9% / 13.4-15.7% |
| ceq_range_diff, worst of 0-70 C | at most 0.5% | 1.58% / 0.57% | 0.49% / 0.30% | 7.97% / 1.47% |
| beta_vring | at most 1.2e-3/K | 2.19e-3 / 3.28e-3 | 1.77e-3 / 2.71e-3 | 2.57e-3 / 3.71e-3 |
| VRING for 32 kHz, 0 / 70 C | 0.45 to 0.8 V | 0.664-0.568 / 0.709-0.560 | 0.782-0.689 / 0.810-0.668 | 0.561-0.467 / 0.605-0.464 |
| ring current, 32 kHz, 27 C | at most attempt 1's at tt | 11.84 / 12.04 nA | 15.81 / 15.79 nA | 9.11 / 8.93 nA |
| VRING step on a RANGE edge, worst | at most 30 mV | 29.5 / 21.1 mV | 32.9 / 21.6 mV | 27.2 / 19.3 mV |

Met: the bow at tt and ss_cold, the non-MIM share at tt and ss_cold, the range difference at ss_cold, the
RANGE step. Not met: VRING at ss, 0 C (0.810 V, 10 mV over), the bow and
the non-MIM share at ff, 70 C (what remains there grows with temperature: the low-VT pull-downs' and the
off legs' headers' leakage, not yet split), the range difference at ff, 70 C and slightly at tt, 70 C, the
current at tt by 1.7%, and beta, which is now worse, probably because the high-VT switch's trip falls with temperature
faster than the low-VT one's and the stronger headers sit further below their zero-TC point (not split by a run). VRING's
slope is the next attempt's subject (the trip set by a ratio of VRING, or current-setting devices nearer
their zero-TC point); eq. 7 has not been run on this ring yet.

## Design calculation with ring attempt 2: better, still above 150 ppm/C
Run: `tools/eq7.py` on the ring bench of ring attempt 2 at each corner (`signoff sim ... ring --corner C`,
schematic) with the same offset tables as the note on the redesign above (string at 38.3 MOhm).

| corner | before (code, box) | with ring attempt 2 (code, box) | continuous code | F at 0 / 35 / 70 C (Hz) |
|---|---|---|---|---|
| tt | 16, 324 ppm/C | 18, 222 ppm/C | 160 ppm/C | 32648 / 33142 / 32632 |
| ss_cold | 31 (rail), 551 ppm/C | 31 (rail), 272 ppm/C | 158 ppm/C | 24338 / 24807 / 24565 |
| ff_hot | 0 (rail), 2771 ppm/C | 2, 319 ppm/C | no code | 45620 / 46249 / 45541 |

The bow of Ceq is gone at tt and ss_cold and small at ff_hot, so ff_hot now lands on a code; what remains
is the bow of F from VRING's fall (beta 3.3e-3/K at tt, worse than before) through Vos/VRING, and the
resistor's tc2. The osc bench with ring attempt 2 at tt (schematic, `signoff sim ... osc --corner tt`):
33.40 kHz low range, ratio 3.927, start-up 0.60 / 1.72 ms from 10 us / 1 ms ramps. Ring attempt 2 is in
the circuit; the whole-circuit drift row on it is drift redesign attempt 2.

## Drift, redesign attempt 2: 234.5 ppm/C at tt with ring attempt 2; the code still rails at ss_cold and ff_hot
Run: the drift row in the clean-clone `.ci/run` of commit cf9bc22 (schematic; ring attempt 2, six
compensation units, the start cell's copy on the mirror's unit).
- tt: FT 25 read 33574.5 Hz at 27 C, FT 30, probes TC 8 and 23, TC 17, FT 29: 31475.8, 31832.1, 31997.1,
  31931.5, 31532.6 Hz at 0, 17.5, 35, 52.5, 70 C, box 234.5 ppm/C (attempt 1: 310 ppm/C). The design
  calculation gave 222 ppm/C at code 18 at FT 25's resistance, 13 ppm/C away. The points now settle in 0.25
  to 0.8 ms (attempt 1: up to 3.6 ms). What is left is a bow of 1.6% at mid temperature: VRING's fall
  (beta 3.3e-3/K) through Vos/VRING and the resistor's tc2.
- ss_cold: FT 10; F(0) - F(70) is -3017 Hz at TC 8 and -1661 Hz at TC 23: the code rails above 31.
- ff_hot: FT 55; F(0) - F(70) is +1748 Hz at TC 8 and +4286 Hz at TC 23 (30616 Hz at 0 C, 26330 Hz at
  70 C): the code rails below 0. The calculation had put ff_hot at code 2, but at FT 25's resistance;
  trimmed to 32 kHz the string is 1.4 times longer, the current smaller, and the ring's leakage at 70 C a
  larger share. The calculation must take each corner's trimmed FT next.
Not met. One attempt on the redesigned circuit is left; what it needs is a flatter VRING (a trip point that
follows a ratio of VRING) and a TC span that reaches ss_cold and ff_hot.

## Design calculation at each corner's trimmed R: the offset's own temperature law costs 50 to 100 ppm/C
Run: `tools/eq7.py --trim-khz 32` (R trimmed at each code so that F(27 C) is 32 kHz, as the drift bench
trims FT) on ring attempt 2's ring bench at each corner and the offset bench at 0, 27 and 70 C of each
corner's process (scratch corners added to a copy of signoff/drato.toml, schematic, commit 49926cb).

| corner | code, box | needed Vos at 27 C, continuous | box at that Vos | code 0 / 31 at 27 C |
|---|---|---|---|---|
| tt | 17, 225 ppm/C | 170.8 mV | 222 ppm/C | 126.9 / 209.0 mV |
| ss_cold | 31 (rail), 402 ppm/C | 227.0 mV | 216 ppm/C | 127.5 / 209.3 mV |
| ff_hot | 0 (rail), 389 ppm/C | 118.2 mV | 252 ppm/C | 126.4 / 208.9 mV |

The whole circuit of the same design gave TC 17 and 234.5 ppm/C at tt and rails at both other corners
(clean-clone run of cf9bc22), so the calculation now agrees with it at every corner. At tt the bow of F
(1.55% at 35 C) is almost all ln(1 - x), x = Vos/VRING rising from 0.226 to 0.343: the resistor's tc2 gives
-0.04% and Ceq 0.13%. x is convex for two reasons of equal weight: VRING falls (beta), and Vos itself is
convex and less than PTAT: 157.6 / 168.1 / 189.0 mV at 0 / 27 / 70 C at TC 16 (1.6 mV below its chord at
27 C; slope 0.45 mV/K against PTAT's 0.56). With Vos made PTAT through its 27 C value, the calculation gives
168 ppm/C at tt instead of 222; with VRING's fall cut to a third (beta near 1e-3), 94 ppm/C for a PTAT
offset and 189 ppm/C for the bench's offset law. So the ring's beta alone does not reach the limit; the
offset's law must come nearer PTAT too.

Where the law comes from (scratch decks, tt): two pfet_01v8 of 1/0.5 um fingers in the ratio 108, at equal
fixed currents, give 149.8 / 162.1 / 182.8 mV (slope 0.47 mV/K, 0.4 mV below the chord), so the device
itself is a little sub-PTAT; the rest comes from the loop around it. A pfet_01v8_hvt pair gives 0.51 mV/K
and 0.2 mV; in the offset bench with the pair and array in high-VT devices the bow is 1.2 mV and the slope
0.94 of PTAT, and the calculation gives 208 ppm/C at tt (222 with the present pair) with ring attempt 2,
167 against 191 ppm/C with a ring of half its beta. Not taken: the high-VT pair lifts the common source by
0.13 V (0.60 V VSG at ss, 0 C), and with ring attempt 2's 0.81 V VRING at ss, 0 C that leaves the tail
0.21 V at 1.62 V; the layout would need its HVTP layer too.

The needed offset spans 118 to 227 mV over the three corners, against the array's 127 to 209 mV; the
array's span can't grow past about 75 mV with steps of at most 3 mV over codes 3-28, so the corners' spread
of VRING (0.46 to 0.81 V) has to shrink as well.

## Ring attempt 3: NMOS-set currents flatten VRING to 1.3e-3/K, but the switches and the headroom stop it
Attempt 2 stays in `cells/drato_ring.spice`: no ring of this attempt met more rows than it.

Runs, all schematic:
- DC runs of single devices and stacks. Each was diode-connected at 12 nA, at each corner, from 0 to 70 C.
- Switch I-V runs at VSD = 0.3 V.
- Scratch ring-alone runs. These hold VRING fixed in the low range, take a secant on F to 32 kHz at 0, 27 and 70 C, and measure over five periods from the fourth rise. They are not the ring bench.
- The ring bench (`signoff sim signoff/drato.toml ring --corner tt` and `--corner ss_cold`) on the last candidate.

Device figures (DC, VGS or VSG for 12 nA at 0 / 27 / 70 C):
- Low-VT PMOS 0.42/8 um: 0.556 / 0.507 / 0.430 V at tt, 3.5e-3/K, and 0.652 to 0.330 V across ss and ff. VRING follows this in attempts 1 and 2.
- Standard NMOS 0.42/16 um, eight in series: 0.736 / 0.729 / 0.719 V at tt (0.33e-3/K), 0.767 to 0.754 V at ss (0.25e-3/K) and 0.706 to 0.686 V at ff (0.40e-3/K).
- Low-VT NMOS 0.42/16 um, four in series: 0.579 / 0.569 / 0.553 V at tt (0.67e-3/K).
- Stacks with their bodies at VSS do not scale as one long device. Eight, sixteen and thirty-two standard 16 um NMOS need 0.729, 0.817 and 0.938 V at tt, 27 C.
- The kit's `pfet_01v8_hvt` at w = 0.42 um fails ngspice's parameter check at ss (Pclm < 0) for L from 0.5 to 16 um. At L = 0.15 um, as used, it passes.

Rings tried (low range, VRING for 32 kHz at 0 / 27 / 70 C, and beta):
- No header, footers of four low-VT 0.42/16 um NMOS, high-VT pull-up as in attempt 2:
  - tt: 0.722 / 0.655 / 0.571 V, beta 3.29e-3;
  - ss: 0.809 / 0.745 / 0.661 V, beta 2.84e-3;
  - ff: 0.631 / 0.564 / 0.487 V, beta 3.65e-3.
  The high-VT pull-up, not the footer, sets VRING.
- The same with a standard 0.42/0.15 um pull-up:
  - tt: beta 2.85e-3.
  - ff: Ceq rises 26% over 0-70 C, from the pull-up's off current.
- The same with a low-VT 0.42/1 um pull-up:
  - tt: beta 2.30e-3;
  - ss: beta 1.61e-3;
  - ff, 70 C: the leak lets the ring run at 298 kHz at 0.6 V, and the search finds no 32 kHz point.
- Mirrored headers:
  - The footers are eight standard 0.42/16 um NMOS at VGS = VRING.
  - The headers are low-VT 0.42/4 um PMOS at a bias PB.
  - PB is set by a banked reference: a diode stack of eight such PMOS over a footer stack k times as long.
  - With k = 4:
    - tt: 0.812 / 0.779 / 0.739 V, beta 1.34e-3;
    - ss: 0.905 / 0.871 / 0.828 V, beta 1.27e-3;
    - ff: 0.728 / 0.698 / 0.663 V, beta 1.33e-3;
    - non-MIM share 31-36%, Ceq -6.3% (tt), -7.4% (ss), +2.4% (ff) over 0-70 C.
  - With k = 8, at tt only: beta 1.35e-3, Ceq +2.1%, non-MIM share 27-29%.

The ring bench on the k = 8 ring:
- The low range at 0 C needs 0.8125 V at tt and 0.905 V at ss_cold.
- In the high range the ring ran 147.7 kHz at the 32 kHz VRING (tt): 4.6 times, not 4. Ceq was 5% lower there.
- At tt the high-range search failed at 0 C (0.795 V gave no seventh rise in its window). No figure came out of either corner, so ff_hot was not run.

Causes:
- The switches set the swing.
  - A stage starts to rise only once its input has fallen to VRING minus the pull-up's VSG at the leg's current. A waveform of the standard pull-up ring at tt shows it.
  - When both paths are starved, the period goes as (VGS of the NMOS switch + VSG of the PMOS switch) over the current.
  - Both thresholds fall 1.5 mV/K, so F rises with temperature at a fixed VRING. VRING must then fall by that rise over the footer's gm/I, whatever sets the current.
  - This keeps beta near 1.3e-3 even with the NMOS footers, whose own slope is 0.33e-3.
- The pull-up switch can't both drive and stay off.
  - At about 0.5 pF a cycle, an off current I_L into a low output costs I_L / 3.3 nA of the charge per cycle at ff, 70 C. It grows exponentially, so the 0.1% bow allows about 7 pA a leg.
  - The switch must also carry a leg's 12 nA at ss, 0 C below VRING, with the header's drop above it.
  - Per um, at VSD = 0.3 V:
    - high-VT 1/0.15 um: 0.5 nA at VSG = 0.6 V (ss, 0 C) and 1.4 pA off (ff, 70 C);
    - standard: 17 nA and 0.69 nA;
    - low-VT 1/1 um: 193 nA and 1.76 nA.
  - Only the high-VT switch leaks little enough, and it needs VRING of about 0.8 V or more at ss, 0 C (0.905 V with the mirrored headers).
- The mirror did not work as planned.
  - The 64-device reference stack, with its bodies at VSS, passes far less than 1/8 of a footer's current. PB sat at 0.717 V (low range) and 0.674 V (high range) with VRING at 0.78 V (tt, 27 C, scratch).
  - So the headers run at a VSG of about 0.06 V, PB differs between the ranges, and the range ratio is 4.6.
  - The reference's static current is also non-MIM charge: a share of 1/k, so k must be 30 or more to fit under 15%.
- Power: the k = 8 ring's charge per cycle at tt, 0 C is 0.705 pF x 0.8125 V = 0.57 pC. Attempt 2's is 0.41 pC. The 320 nW row has 2.4 nW of margin.

Not met: beta, VRING at ss, 0 C, the non-MIM share, the range difference and the charge per cycle. The ff_hot bench and the RANGE-step runs were not made on any candidate.

What a next attempt needs:
- a decision on VRING headroom at ss, 0 C (about 0.9 V with high-VT switches);
- a reference whose ratio is measured, for example in a deep n-well so that its bodies can sit at the sources;
- a way to take the switch thresholds out of the swing: a trip point set by a ratio of VRING, which was not built here.

## Drift, redesign attempt 3: the array's base cut to 6 units; every corner lands on a TC code
Cause taken on: the code railed at ss_cold and ff_hot (attempt 2), since the corners need 118 to 241 mV of
offset at 27 C and the array gave 127 to 209 mV. Change: the base of each side from 15 to 6 units
(`cells/drato_core.spice`), so Vos = n UT ln(3 x 36 x (6 + TC) / (37 - TC)) spans 103 to 240 mV at tt
(98 to 229 mV at ss_cold, 115 to 264 mV at ff_hot; offset bench, schematic, commit 4affaee), around the same
centre. The steps over codes 3-28 grow from at most 3.0 mV to 3.4-5.5 mV at tt (5.8 mV at ss_cold, 5.6 mV
at ff_hot): up to half a step of slope left after the code. The drift search's law follows the base
(`--law balanced:6`). The layout follows the schematic (13 x 3 grid, 1,522 fingers, DRC and LVS clean).

Prediction (`tools/eq7.py --trim-khz 32`, ring attempt 2): tt code 17, 229 ppm/C; ss_cold code 31 with
F(0) - F(70) = -32 Hz, 238 ppm/C; ff_hot code 3, 280 ppm/C.

Whole circuit, drift bench on the merged extraction of the drawn core (scratch copy of commit 4affaee,
`signoff sim signoff/drato.toml drift --corner C`; the runs were stopped before their last points to free
the cores for CI, so their box figures come from the clean-clone run below):
- tt: FT 29 from 33394 Hz; F(0) - F(70) -1567 Hz at TC 8 and +977 Hz at TC 23; -84 Hz at TC 17 and +81 Hz
  at TC 18, so TC 18; FT 27 (32151 Hz at 27 C); 31702 / 32048 / 32186 Hz at 0 / 17.5 / 35 C.
- ss_cold: FT 10; -3319 Hz at TC 8, -1367 Hz at TC 23, +153 Hz at TC 31, so TC 31; FT 0 (32015 Hz at
  27 C; FT 1 gives 31538 Hz): the string's lowest R is just enough here.
- ff_hot: FT 55; TC 4 (F(0) - F(70) -35 Hz; +242 Hz at TC 5); FT 62 and 63 give 33456 and 33189 Hz at
  27 C: FT rails at 63, 3.7% above 32 kHz. The lower code's smaller offset raises F, and the string's
  highest R does not bring it back (pending `ft-reach`).
- osc bench at tt on the same copy: 33.22 kHz low range, ratio 3.911 (was 3.927 with the base of 15): the
  VRES side now carries the loop's current in 21 units at TC 16 instead of 30, so its offset rises more
  from the low to the high range's current.

Clean-clone `.ci/run` of commit 58b9f51 (the same circuit; drift row on the merged extraction), F at the
final codes at 0 / 17.5 / 35 / 52.5 / 70 C:

| corner | TC, FT | F (Hz) | box |
|---|---|---|---|
| tt | 18, 27 | 31702 / 32048 / 32186 / 32084 / 31672 | 229.8 ppm/C |
| ss_cold | 31, 0 | 31457 / 31876 / 32079 / 32038 / 31692 | 279.3 ppm/C |
| ff_hot | 4, 63 | 32707 / 33071 / 33229 / 33143 / 32578 | 282.3 ppm/C |

Every corner now lands on a code, and tt is 5 ppm/C better than attempt 2; the row is still missed by 80
to 130 ppm/C. F bows 1.6 to 1.8% at 35 C against the mean of 0 and 70 C at every corner: what is left is the
curvature of ln(1 - Vos/VRING), not the code's reach. The design calculation predicted 229, 238 and 280 ppm/C
(tt, ss_cold, ff_hot): within 1, 41 and 2 ppm/C. This was the third and last drift attempt on the redesign;
the row stays pending with these figures. The next redesign must change what makes Vos/VRING convex:
VRING's fall and the offset's sub-PTAT, convex law (the note on the design calculation at each corner's
trimmed R above), or give the offset less slope to cancel, with a string of a smaller temperature
coefficient; neither was studied here.

## Osc bench at ss_cold: the high range wanders by 4% after drift attempt 3
Clean-clone run of commit 58b9f51 (TC array base of 6 units, the whole-circuit rows on the merged extraction
of the drawn core): at ss, 0 C, 1.62 V the low range settles at 27.51 kHz, but after RANGE goes high the
high range wanders between 106.9 and 111.2 kHz in 0.1 ms windows and is still 1.8% off at the end of its
window, so the osc bench's post gives no value for range_ratio there, nor for the 10 us-ramp start-up;
at 27 C it drifts from 103.4 to 104.3 kHz and misses by 1.04%. From a 1 ms ramp the same corner passes.
The loop row (a one-LSB FT step in each range) is met at ss_cold. At commit cf9bc22 (base of 15, schematic
core) the high range settled at every corner. Not found yet: which of the two changes brings it. The array's
smaller VRES side and the core's wiring capacitance on O1, DL and ts both move the loop's poles. The rows
stand in signoff/pending; the next run is the osc bench at ss_cold on the schematic core with the base of 6.

Cause, found afterwards: the drawn core's wiring on O1, not the base of 6. The osc bench at ss_cold with a
10 us ramp on the schematic core (base of 6) settles in the high range in 0.047 ms, and on the merged
extraction it does not settle (`signoff sim signoff/drato.toml osc --corner ss_cold --at tramp=10u`, with
and without `--schematic`). On the extraction the high range is a limit cycle of the loop, not noise:
the period swings 9.0 to 9.37 us in a pattern of about four periods, VRES swings 315 mV and O1 250 mV
peak to peak, where the schematic's VRES is flat. Hand runs of the same deck from the same extraction
(RANGE up at 1.5 ms, ss, 0 C; scratch copies, period spread over 0.2 ms windows): all of ts's coupling
capacitors removed, 0.25%; only ts to VSS (870 fF of n-well) removed, 4.4%; only ts to O1 (145 fF)
removed, 0.3%; ts to DL (292 fF) removed, 2.9%; the 145 fF moved from ts to VSS, 1.9%. So the loop is
sensitive to O1's own capacitance (its pole behind the 1.9 MOhm zero resistor), and more so when that
capacitance couples the common source's ripple. The layout drew O1's met2 lane beside ts's in every
array row, 0.2 um apart.

Fix: (1) the layout puts O1's lane at the edge of each array row with a VSS lane between it and the
rest (`layout/drato_core.py`): O1 to ts falls from 145 to 39 fF; alone this still cycled by 3%.
(2) The zero resistor follows the range (`cells/drato_comp.spice`): above the zero the loop's gain is
gm x Rz x gm x R, four times larger in the high range. Runs on the shielded layout at ss, 0 C: 1.0 MOhm
in both ranges, high range 0.25% (settled) but the low range rings period to period; 0.5 MOhm, the low
range rings by 10%; 1.4 MOhm in both, the high range cycles by 0.6%; 1.9 MOhm low and 0.95 MOhm high
(RANGE shorts half of Rz), both ranges settled, spread 0.25% in the high range as on the schematic.

## Offset bench: DC sweeps at 96 s a sample, and one false DC point at ss_cold
The trim_coverage row runs the offset bench for 50 mismatch samples; each took about 96 s at tt (300 s at
ss_cold), nearly all in DC points: in the kit's HSPICE-compatible mode every point of a sweep cost as
many iterations as an operating point from scratch (650 to 1700 in this deck; itl2 at 5 or at 1000 gave
the same count), and a code took eleven. Fix: one transient in which a PI servo on VRING holds the O1
clamp's current at zero while pulse trains count the code from 0 to 31 (`benches/offset.sp`): 5 to 7 s a
sample, Vos within 2 uV of the sweeps at every code, code_margin within 0.0004 codes (tt with 3 mismatch
samples, ss_cold, ff_hot; `signoff sim signoff/drato.toml offset --corner C --samples 0|3`, schematic). The
exception is code 24 at ss_cold, which the sweeps read 0.88 mV high: operating points there at 191.95 and
192.30 mV land on a false state with -0.88 mA in the clamp, between +114 pA at 192.65 mV and -84 pA at
191.60 mV, which put the crossing at 192.04 mV; the servo reads 192.041 mV. On the way: a plain integrator
rang for 300 us after each code edge and took the edges' charge as error (fix: a zero against the core's
30 us pole, and the input clipped at 1 nA); the test's stand-in core drove its current out of O1 where the
real core drives it in, which a sweep does not see and a servo runs away from (fix: the stand-in's sign);
and a core whose current does not answer VRING reads as settled (fix: a 1 mV slope probe at code 0 that
must move the current by 20 pA).

## Range ratio, attempt 3: the string's tap set for the loop's shortfall
Cause: with the tap at exactly R/4 the range ratio follows the loop, which gives the high range less than
the string's 4: 3.911 at tt, 3.900 at ss, 0 C and 3.918 at ss, 27 C (osc bench, 10 us ramp, commit bb83c15;
the ss_cold figures from the schematic core, since the extraction's high range did not settle then), and
3.966 at ff_hot (commit cf9bc22). The string itself gave 3.991 to 4.000 (tap row). The VRES side's offset
rises from the low to the high range's current (it carries 3/4 of the branch current in 21 units at TC 16),
so the loop takes 0.9% (ff_hot) to 2.3% (ss_cold) off the ratio.
Fix: each FT segment and the fixed part split 1:3.06 across the tap instead of 1:3 (`cells/drato_res.spice`),
each segment's total unchanged, so the low range, FT's steps and the drift bench's R(FT) stay as they were:
the string's ratio is 4.056 to 4.060 at tt over all 64 codes (`signoff sim signoff/drato.toml tap --corner tt
--schematic`), centring the whole circuit's ratio on 4. The tap_ratio row, a row of the project's own,
keeps its width of 0.5% about the new design value (4.04 to 4.08).
Result with the zero resistor that follows the range (the note above), merged extraction of the drawn core,
osc bench with a 10 us ramp (`signoff sim signoff/drato.toml osc --corner C --at tramp=10u`): 3.972 at tt,
3.959 at ss, 0 C and 3.978 at ss, 27 C, 4.007 at ff, 70 C and 3.962 at ff, 27 C (limit 3.92 to 4.08).

## Line bench, shortened: the 1.98 V window 0.45 ms after the step read ff_hot 50 ppm/V high
The line bench cut from 6.6 to 3.7 ms (1.62 V window from 1.8 ms, step at 2.5 ms, 1.98 V window from 0.45 ms
after it, each frequency the least-squares slope of every crossing in 0.65 ms) gave 994.5, 4525.3 and 764.6
ppm/V at tt, ss_cold and ff_hot against the 6.6 ms deck's 1000.6, 4517.2 and 714.4 (`signoff sim
signoff/drato.toml line`, merged extraction of the drawn core, commit bb83c15 plus the new deck). Cause, at
ff, 70 C: the supply step makes the loop ring (150 ppm at 0.35 ms, decaying with about 0.1 ms), which adds
10 to 15 ppm/V to a window that starts at 0.45 ms; and the simulated frequency at 1.98 V wanders slowly there,
so that 0.6 ms windows read 647 to 772 ppm/V along 3.5 ms after the step (mean 721, sigma 31, against the
same 1.62 V window), and the old deck's one window of 30 periods scatters as much. Fix: the 1.98 V window starts 0.6 ms after the step (3.1 to
3.7 ms, tstop 3.8 ms) and the 1.62 V one at 1.85 ms: 1000.1, 4518.2 and 748.3 ppm/V.

## Scratch line deck: .meas lines with a .control block ran the transient twice
A copy of the line deck with a `.control` block (`run`, `wrdata`) beside its `.meas` lines ran the whole
transient twice under `ngspice -b`, and in the second pass the `param=` measures that use `.param` values
failed ("insertnumber: fails"), so no figure was printed. Fix: a deck with a `.control` block measures
with `meas` and `let` inside it, as the power and line decks do.

## FT reach: the string's span was short of the corners' trims
Cause: with the TC array's base of 6 units the drift bench's trim at ff_hot takes TC 4, whose smaller offset
raises F, and FT 63, the string's highest R (54.2 MOhm), still gave 33.19 kHz at 27 C, 3.7% above 32 kHz;
at ss_cold it took FT 0 (27.9 MOhm, 32.01 kHz): the corners need a span of about 2.02 (drift attempt 3's
clean-clone run) where the string had 1.94 (LSB 1.5% of R_min).
Fix: R_min 27.0 MOhm and an LSB of 1.75% of it (0.4725 MOhm), span 2.10 (`cells/drato_res.spice`), so that
FT 63 gives about 56.8 MOhm and FT 2 about 28.0 MOhm: both corners are expected to trim within a step of
32 kHz, with a margin of about 1.5 and 2 LSB at the two ends. The largest step, 1.75% at FT 0, leaves a
trim within 0.9% of the target (the calibration row allows 1%). The default FT 25 now gives 38.8 MOhm
(1% more than before), which brings the untrimmed tt frequency nearer 32 kHz. The figures of the trimmed
corners come from the drift bench (README's table).
Result, clean-clone `.ci/run` of commit 83651fd (drift bench, merged extraction): ss_cold trims at FT 2
(31977 Hz at 27 C; FT 1 gives 32549 Hz), ff_hot at FT 62 (31941 Hz), tt at FT 27 (31931 Hz). At ff_hot the
TC code was chosen at the first FT (51, F 35.3 kHz at TC 4) and the final FT moved R by 10%, after which
F(0) - F(70) is +205 Hz where it was -18.6 Hz at FT 51: the drift there is 312.2 ppm/C, against 282.3 with
FT railed and F 3.7% high. The trim order (FT, TC, FT) chooses TC at an FT that is far from the final one
wherever the default codes are far from 32 kHz; a second TC pass at the final FT was not tried.

## Mirror bench: one mismatch sample's gm/Id failed the whole sample
In the clean-clone `.ci/run` of commit 83651fd, tt mismatch sample 42 of the mirror_ratio row gave no value:
at the low end of the PG sweep (VSG 0.5 V) the leakage into VRES exceeded M1's current, I1 changed sign, and
ln(I1) for the printed gm/Id failed, which took the whole print, the row's figure with it. The figure itself
(0.0315% for that sample) does not use gm/Id. Fix: gm/Id from ln(|I1|) (`benches/mirror.sp`); the 50 samples
give 0.0671% at 3 sigma and gm/Id 17.1 and 17.0 /V at 10 and 40 nA (`signoff sim signoff/drato.toml mirror
--corner tt --samples 50`).

## Model's block run: the ring's nearest points lay a fraction of a mV apart
The model takes the ring's current and Ceq at three VRING points near each range's frequency. Chosen as the
three points nearest the target, the high range's came from the search's last steps, 0.646566, 0.646763 and
0.646771 V at tt, 27 C, and the slope of ln I between two of them is the measurement's noise. Fix:
`tools/model_params.py` takes the point nearest the target and the nearest ones at least 5 mV below and
above it; where one side has none, the other side's point gives the line and their midpoint stands in as
the third (`tests/test_model.py`).

## Model's block run: the ring search's expected measure failure voided the run
At 0 C the ring search's first point can be too slow for its window, and ngspice then prints "Error:
measure tb ... out of interval" before the deck moves the point up; the ring bench lists ta and tb as
may_fail for that reason. The block runner read the line as a failed simulation. Fix: the runner ignores
failed measures of the names a deck is known to retry (ta, tb for the ring) and fails on any other error.

## Model bench: the high range from a supply ramp took minutes of CPU a millisecond
The transistor run of the high range started from its own supply ramp and had not passed 2 ms after 7
minutes of CPU at tt, since every high-range millisecond holds four times the edges. Fix: the high range
resumes from the low range's settled state (RANGE switched at its start), judged by two 20-period windows
that agree within 100 ppm, and looks every 12.5 us from 0.25 ms on (`tools/drift.py`, `simulate`).

## Model: inputs set only at time zero could leave CLK stopped
The model recomputed its working point on a change of RANGE, TC, FT, VDD or TEMP, and waited for its
parameters there. An input set only at time zero could pass before the wait began, and CLK then never
started. A parameter file short of a table line also read that line as zero. Fix: the parameters' loading
is in the sensitivity list, and the reader counts every ring, segment, offset and scalar line and stops
with an error when one is missing (`tests/test_model.py`).

## Model's block run: the offset bench's servo at ss, 70 C had not settled within a code
The model needs the offset at 0, 27 and 70 C at every corner, so at ss_cold it runs the offset bench at
70 C, a temperature the corner's own rows never see. There the servo's last swing over a code's final
100 us was 27.9 uV, over the bench's 20 uV check, and the block run failed (`signoff sim
signoff/drato.toml model --corner ss_cold`). Fix: the model's offset runs give each code 750 us in place of
500 us (`tools/model_params.py`, OFFSET_SLOW); the offset bench's own rows keep 500 us. The same run then
passed: model_agreement 0.758% at ss_cold (the high range; the low range 0.076%), commit 413a1be.

## Offset bench: the loop's working point at ff, 70 C, 1.62 V, high R and C moved 2 mV in its last 0.5 ms
At that crossing, the least current of all (about 19.7 kHz at the default codes), the loop with the
diode stand-in for the ring was still moving 2.0 mV over 2.5-3 ms, so the deck failed by name and the
calibration bench's block runs stopped there (`signoff sim` of a scratch copy with the crossing as a
`[[corner]]`, `cal --corner ff_hot_lowv_rchigh`). A 9 ms run of the same deck moved 0.00003 mV over its
last 0.5 ms: a slow tail, not a limit cycle. Fix: where the 3 ms run has moved 0.5 mV or more, the deck
runs the loop again for 10 ms and judges its last 0.5 ms the same way (`benches/offset.sp`); the
specification's corners settle within 3 ms and do not take the second run.

## Review C-6: a whole-circuit deck 9.7% faster than the osc bench, from ngspice's mode, not the view
The review's deck with the schematic core read 36.0 kHz and a range ratio of 3.896 at tt, 1.8 V, 27 C,
default codes, against the osc bench's 32.82 kHz and 3.972 on the merged extraction. Cause: that deck ran
without the kit's spinit (`set ngbehavior=hsa`, which signoff's start-up file sets). ngspice then picks
a multi-finger instance's model bin by its total w instead of w/nf, so the OTA's groups (nf fingers of
1 um, w = 1 to 576) fall in other bins. Runs, schematic core, tt: the osc deck run by hand without the
mode, 35.994 kHz and 3.8964; with it 32.819 kHz and 3.9725; the merged extraction through signoff
32.821 kHz and 3.9724. The offset bench (`--samples 0`) without the mode: 124.8 mV at TC 16 against
170.16 mV, with steps that fall by 8.2, 10.7 and 13.6 mV at codes 7-8, 15-16 and 23-24, where groups of
8 um and more change sides. In the whole circuit Vos is 128.1 against 172.3 mV in the low range and 150.4
against 183.9 mV in the high range (VRING 0.658 against 0.649 V). Eq. 7 gives a frequency ratio of 1.0962
from that, and the runs give 1.0967. The views themselves agree at tt: the offset bench reads 170.16 mV
on both. Compared device by device, the extraction has the same groups (fingers, w/nf, l, terminals,
bulk) and adds only 105 dummy fingers with all terminals on one net and its own junction areas (shared
drains). At fs, 27 C and the ff, 70 C, 1.62 V, high R and C crossing, the review's 3.89 and 3.91 read
3.964 and 4.044 on the schematic in the kit's mode (merged: 3.963 and 4.031).
Fix: `benches/drive.inc` stops a deck that runs without `ngbehavior=hsa`, by name, and
`tests/test_offset_bench.py` runs in the kit's mode.

## Merged extraction: the load mirror's three units merged into one gave 2 to 4 mV of offset off tt
The same check at fs, 27 C found the views apart: offset bench 171.62 mV merged against 167.76 mV on the
schematic, osc bench 32.195 against 32.486 kHz (ratios 3.963 and 3.964). At ss_cold the offset read 163.01
against 160.86 mV, at ff_hot 186.36 against 189.08 mV, and at tt the two views agreed. Cause:
`tools/merge_fingers.py` merged every parallel finger, so the
load mirror's three w = 1 output units became one w = 3, nf = 3 instance (and M1, M2 and the tail's
four units one w = 8 each) against a w = 1 diode. The kit scales its corner shift of VT with 1/w of the
instance: nfet_01v8's delvto carries (0.035*7/w + 0.965), so at fs (27 mV) the w = 3 output sits 4.6 mV
below the w = 1 diode. At tt that shift is zero.
Fix: `merge_fingers.py --schematic cells/drato_core.spice` splits each kind of finger into the schematic's
own instances (63 instances, dummies kept whole). The offset bench then reads 170.16 / 160.86 / 188.51 mV
at tt / ss_cold / ff_hot against the schematic's 170.16 / 160.86 / 189.08, and the osc bench (tramp
100 us) 32.487 kHz and 3.9639 at fs, 27 C (schematic 32.486, 3.9640), 32.819 kHz and 3.9723 at tt. The 0.57 mV left at ff_hot is
most likely the drawn junctions' leakage at 70 C (not isolated). The same 1/w term also gives the OTA's 1 um groups a different corner shift
than a flat one-finger-a-device netlist would. Both views write those groups alike, so it does not split
them. Which w the kit means there was not settled.

## Ring attempt 4: both edges on one NMOS-set current bring beta to 1.1-1.4e-3/K, but the replica, the buffer and the pull-up's leakage bend Ceq
Attempt 2 stays in `cells/drato_ring.spice`. By the design calculation the attempt-4 ring is worse than
attempt 2 at every corner. It is kept as a scratch netlist only, outside the project.

The ring tried:
- Five stages. Each stage has one switch pair: a low-VT 0.42/1 um pull-up and a standard-VT 0.42/0.3 um pull-down.
- The fall is timed by four footer units (1 + 3 banked by RANGE). Each unit is two low-VT 0.42/20 um NMOS in series, with their gates at VRING.
- The rise is timed by one low-VT 2/2 um header. Its gate PB comes from a 0.42/2 um diode over four banked replica units. Each replica unit is twenty footer devices in series. The header-to-footer current ratio is about 0.5, and the replica draws about a tenth of a footer unit's current in DC.
- With both edges starved by currents of the same law, a stage's delay sums to about C·VRING/I whatever the trip point. This removes attempt 3's trip, VRING - VSG(pull-up), which fell 1.5 mV/K.
- The output buffer is two such cells without MIM.

Runs, schematic:
- The ring bench, `signoff sim signoff/drato.toml ring --corner C` (`--out build/ring_ss` and `build/ring_ff` for the corners run beside tt).
- `tools/eq7.py --ring LOG --offset TABLE@27 --r-mohm 38.3 --res R --trim-khz 32`. TABLE is a synthetic PTAT table of 32 offsets, 120 to 213 mV at 27 C (the design calculation with a PTAT offset). On attempt 2 at tt it gives 168.2 ppm/C at a continuous 159 mV, the figure that revision 3 quotes.
- Scratch forced-VRING runs, and a charge split with separate VRING feeds for the replica, the stage headers and the buffer.

| figure (low range unless stated) | target | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| beta_vring | about 1e-3 or less | 1.23e-3 | 1.44e-3 | 1.06e-3 |
| VRING for 32 kHz at 0 / 27 / 35 / 70 C (V) | 0.45-0.8, near 0.5 at tt | 0.627 / 0.606 / 0.600 / 0.575 | 0.680 / 0.653 / 0.646 / 0.614 | 0.589 / 0.572 / 0.567 / 0.546 |
| ceq_rise_0_70 / ceq_bow_35 | linear, bow within 0.3% | +1.1% / -2.1% | -4.9% / -0.6% | +31.9% / -7.8% |
| Ceq·VRING, high range, 27 C | at most 0.34 pC | 0.737 pF x 0.629 V = 0.46 pC | | |
| non-MIM share, low / high range, 0-70 C | at most 15% | 28-30% / 29-32% | 23-26% / 26-29% | 34-50% / 35-39% |
| ceq_range_diff, worst of 0-70 C | at most 0.5% | 4.4% | 5.1% | 18.3% |
| VRING step on a RANGE edge, worst | at most 30 mV | 73 mV | 74 mV | 59 mV |
| ring share, eq7 with a PTAT offset | at most 100 ppm/C | no continuous offset; best code 459 ppm/C | no code works at 0 and 70 C with one offset | no continuous offset; 3577 ppm/C at code 0 |

Attempt 2 on the same calculation gives 168 ppm/C at tt.

Causes:
- Charge split at tt, 0 C, VRING 0.627 V (low range, separate feeds): MIM 71.3%, replica 22.5%, stage headers' extra 3.5%, buffer 2.1%.
  - At tt, 70 C: replica 18.1%, headers 7.3%, buffer 3.9%.
  - At ff, 70 C: replica 17.0%, headers 15.1%, buffer 9.9%.
  - At ss, 0 C: replica 19.9%, headers 12.5%, buffer 1.9%.
- The replica is the largest non-MIM part. It is a static current, and its share falls with temperature and with VRING. This gives the falling Ceq at ss_cold and the cold half of the bow at tt.
  - Its ratio to the footers needs length. Forty 20 um devices in series took 0.3 ms to settle after the bench's 10 us VRING ramp, because every internal node is coupled up by its gate. PB then sat near VRING through the bench's whole search window.
  - Twenty devices settle in time, but draw a fifth of the charge.
  - Ratios set by width at unequal lengths do not hold. A 1/0.5 um header against a 0.42/2 um diode mirrored 38 times, not 9.5.
- The pull-up switch leaks at ff, 70 C. No PMOS that carries the high range's current at ss, 0 C stays off at VSG = 0 there.
  - The off current at ff, 70 C is I(VSG = 0, VSD = 0.5 V); the on current is at ss, 0 C, VSG = 0.6 V, VSD = 0.1 V:
    - low-VT 0.42/1 um: 0.74 nA off, 37 nA on;
    - 0.42/4 um: 99 pA off, 7.8 nA on;
    - 0.42/8 um: 43 pA off, 4.7 nA on.
  - That is an on/off ratio of 50 to 110. About 1000 to 4000 is needed: about 10 pA a leg keeps the bow under 0.1% (0.74 nA is about a quarter of the charge per cycle at 32 kHz).
  - A header does not give reverse drive. With the switch off, the header's own current lifts its drain to VRING, so the switch's VSG returns to 0. A header in series only cascodes the leakage.
  - Stacking two 0.42/1 um devices cut the off current by 2.3 times, which is only their doubled length.
- The starved buffer removes a crowbar but keeps leakage.
  - Plain low-VT buffer inverters drew 36% of the ring's charge at tt, 70 C (0.57 of 1.59 pC over three periods), as crowbar current on n1's slow edge.
  - Starved like a stage, the buffer draws 2-4% at tt, but its pull-ups leak like the stage's at ff, 70 C.
- One header and one switch pair carry four times the current in the high range. The high range at the low range's VRING runs 3.2 times faster, not 4. So VRING is 23 mV higher there (tt), Ceq differs by 4-5%, and PB must move on every RANGE edge.
- Other runs:
  - A ring with only the fall timed, with an unstarved low-VT pull-up from VRING, gave beta 2.9e-3 (0-35 C, tt) and a Ceq rising 9%. The trip, VRING - VSG(pull-up), sets the slope.
  - Four legs a stage with stacked 1/0.5 um pull-ups put 80 fF of gate charge a stage beside the 102 fF MIM.

Met: beta at ff_hot (1.06e-3) and nearly at tt (1.23e-3). VRING within 0.45-0.8 V at every corner; ss, 0 C needs 0.68 V against attempt 2's 0.81 V.

Not met:
- beta at ss_cold;
- VRING near 0.5 V at tt (0.61 V);
- the non-MIM share, the range difference and the RANGE step at every corner;
- Ceq·VRING (0.46 pC);
- the Ceq bow and slope;
- the ring share at every corner.

The level shifter was not run with this ring's slower buffer edges. drato_ls is unchanged.

What a next attempt needs:
- An off pull-up with VSG well below zero, about -0.2 V. A gate level above VRING (drive from VDD) would do it, since no node of the ring rises above VRING. Or VRING about 0.15 V higher at ss, 0 C, which the power and offset budgets do not allow.
- A replica that is settled and small: below 3% of the charge, and settled within the bench's first period. Or a header bias that needs no static branch.
- Switches banked per range, so that the high range's current density matches the low range's.

## CI time: 95 minutes with the model and calibration benches added
The clean-clone `.ci/run` of commit 8b2172a (empty HOME) was green but took 5721 s: 5422 s for
signoff/drato.toml (4920 s of rows, 501 s of planted faults) and 261 s for signoff/drato_core.toml, over the
60-minute bound. Two or three scratch ngspice runs of design work shared the 8 cores throughout, so part of
that is load. The runs' wall times in that CI, summed over each bench's folders: osc 11859 s (twelve
timelines), drift 4633 s (three corners of five workers each), loop 4602 s, model 2700 s, line 1889 s,
cal 1598 s, mirror 1198 s, power 972 s, offset 715 s, tol 593 s, flow 448 s. The model and calibration
benches made the same eleven block runs at each corner twice (three ring searches of 200 to 340 s each
among them), and the startup row's six osc runs simulated a high range that no row reads. Fix: a block
run whose inputs match one already made (the deck and the text of every file it includes, comments aside,
and the ngspice binary) reuses that run's log, and the other bench waits for it rather than running it
again (`tools/model_params.py`, run_deck); the osc bench's startup runs (ramps of 10 us and 1 ms) keep
RANGE low and stop 2.5 ms past the ramp, where the high range would begin (`benches/osc.sp`,
`tools/waves.py osc`); the drift bench runs three ngspice processes at each corner, not five.

## Restart, C-3: a dropout that empties the loop, and nothing restarts it
Cause: the restart row holds only PG at VDD, so O1 and the compensation node oc keep their charge and the
second stage restarts the loop (0.36 / 0.32 / 0.48 ms). A scratch copy of the restart bench, outside CI,
adds a second dropout that holds PG at VDD and O1, oc and VRING at VSS for 0.3 ms (kit devices) and then
releases them with no supply ramp. With the start cell of commit 8b2172a no clock edge follows in the 5 ms
after that release at tt, ss_cold or ff_hot: the kick gate KG was emptied by the copy while the loop ran,
and only xlu's leakage lifts it (the first dropout in the same runs: 0.357, 0.282, 0.486 ms; `signoff sim`
of the scratch copy, `restart --corner X`, merged extraction). Scratch replays at the
release, tt (the bench with only the second dropout, KG or oc set through a kit NMOS for 10 us): KG at
VDD/4, the ramp's kick, restarts in 4.39 ms (PG takes 1 ms to come down, then O1 charges at the kicked
current); oc at 0.32 VDD, the ramp's precharge, in 3.45 ms (O1's surge overshoots VRES while the emptied
VRING lags, the OTA pulls O1 back to 0.27 V and the loop creeps up at a small current); both, 1.74 ms. At
ss_cold both did not restart within 5 ms. With oc held at 0.32 VDD for 0.5 ms, as the ramp's precharge
holds it until the OTA's current ends it: 0.62 ms at tt and 0.97 ms at ss_cold without the kick, 0.96 ms
at ss_cold with it. So the fix is a precharge that holds oc, not one that sets it once, and the kick matters
little; it needs a trigger that fires without a supply edge.
Design calculation of the triggers considered (none taken into the cell):
- A capacitor from PG rectified onto a kick gate: a ramp lifts PG by VDD, a dropout by VSG (0.6-0.9 V), so
  the ramp's kick is 2-3 times the dropout's; a gate high enough after a dropout is near 1.3 V after a ramp,
  a uA kick.
- A held copy of PG's level (a PMOS diode node N pulled down by a copy of the current, whose gate charge
  keeps VSG once the current goes): a real current in the dead state that scales with the working current
  at every corner. But its hold decays as 1/(1 + t/tau), tau = C_N nUT / I_N, and arming it after a start
  takes C_N VSG / I_N, 21 tau; a kick whose source also pulls PG settles at half of VSG; and a RANGE step
  from high to low reads as a drop to a quarter unless the copy is banked by RANGE (P-4).
- A CMOS line that replays the ramp (xck's and xcm's plates moved from VDD to it) needs the precharge's
  PS/PSB sequence redone without a supply ramp, and it must repeat while the loop is dead: a one-shot
  replay spends itself while the dropout still holds oc.
Open (pending `restart-discharged`); the scratch bench, with its measurement and tests, waits for a start-up that passes it, since the row would fail at every corner today.

CI time, after the fix: the clean-clone `.ci/run` of commit 1f36924 on an otherwise idle machine ran 3560 s
of rows and 365 s of planted faults for signoff/drato.toml (65 minutes; the model and calibration benches
reused 33 block runs), still over 60. The loop bench ends last: each corner runs the low range and then the
high range, each from its own supply ramp to 2.4 ms, about 1500 s a corner. Open (pending `ci-time`).

## Calibration on transistors: 1.01% at tt once the merge kept the unit instances apart
The clean-clone `.ci/run` of commit 1f36924 read calibration_transistors 1.0101% at tt (limit 1%). The
controller's search on the model ended at TC 17, FT 26, 32.209 kHz (0.65% high), where the run of commit
8b2172a had ended at TC 17, FT 27 (31.808 kHz on the model, 31.931 kHz and 0.217% on transistors): the merged
netlist with the schematic's unit instances moves the model's parameters by a few tenths of a per cent, and
the nearest code on the model changed. At FT 26 the transistors run at 32.323 kHz, the model 0.35% under
them. Cause: a search that may end up to half an FT step (0.875%) from the target on the model, beside a
model that reads 0.35 to 0.38% low at the code, can pass 1% on transistors; DR-11 gives the model 0.2% at the
calibrated code. Result: in the clean-clone `.ci/run` of commit 7802a5b, with the string's switches moved,
the search ended at TC 17, FT 27 (31.806 kHz on the model) and those codes give 31.928 kHz on transistors,
0.22%: the row is met. The model's error at the code, -0.38%, stays open (pending `model-at-code`).

## Line sensitivity, high range: the string's switches followed the supply at ss, 0 C
The line bench ran the low range only, so the high range was never measured. With the high range added
(`benches/line.sp`), the string as it was read 8,836 ppm/V in the high range and 4,431 ppm/V in the low
range at ss_cold, against at most 5,000 (`signoff sim` of a scratch copy, merged extraction of the drawn
core). Cause: every trim switch sat at the top of its part of the string, the upper ones at VRES (0.62 V at
ss, 0 C), with the body at VSS and the gate at VDD. At 1.62 V such a 0.42/0.15 um switch is barely on (28
kOhm, 5 kOhm at 1.98 V), and the range stack of two 0.42/1 um devices lost 6.7 kOhm between 1.62 and 1.98
V. In the high range the string is R/4.06, so the same kOhm weigh four times as much. The string alone at
ss, 0 C with VRES at 0.62 V (a scratch deck, transient from rest) read 3,645 / 9,279 ppm/V (low / high
range) at FT 25, and 14,632 / 47,902 ppm/V at FT 0, the code that ss_cold trims to.
Attempts on the string alone, same deck:
- upper FT segments moved below the fixed upper part, next to the tap, and two of the three fixed lower
  units moved below the lower FT segments, switches unchanged: 1,283 / 1,771 ppm/V at FT 25, 3,365 / 2,931
  at FT 0. The range stack alone still gave 848 ppm/V in the high range at FT 63;
- the same with the range stack as two 1/0.15 um devices: 1,283 / 634 and 3,365 / 1,290 ppm/V. The kit's
  L = 1 um device leaks more than the L = 0.15 um one (1.24 against 0.45 pA at 0.42 um, ff, 70 C, 0.11 V
  across, gate at VSS), so the short stack costs no leakage;
- both, with every trim switch 1/0.15 um: 349 / 279 and 950 / 533 ppm/V. Taken first; see the false
  state below.
Fix: the string of the last attempt with every switch drawn as three fingers of 0.42/0.15 um (349 / 253
and 950 / 473 ppm/V), with the fixed upper part 2.7 um longer and each fixed lower unit 0.9 um shorter, so
that the tap bench's ratio is 4.0588 to 4.0621 over all codes at the three corners (it was 4.065 to 4.074
before the lengths were moved). Each segment's total and the whole fixed part are unchanged, so FT's steps
and the drift bench's R(FT) stay as they were. The worst off switch leaks 0.018% of the branch current at
ff, 70 C (low range, FT 63, VRES 0.15 V), against 0.030% before. The whole circuit's figures are in the
README's table.

## Drift bench: resumed runs landed the string on a false state with 1 um switches
The clean-clone `.ci/run` of commit 53a94a4 (trim switches and range stack as single 1/0.15 um devices)
measured no drift at ff_hot: the bench had not finished after 60 minutes. Two of its points, TC 8, FT 50
at 0 C and TC 23, FT 50 at 27 C, each resumed from the 27 C state at FT 25, ran at 250 and 213 kHz, and
their end states held string nodes at 1e9 V; the points after them resumed from those states. The kit's
res_xhigh_po body is 1.12 - 0.12 sqrt(1 + (1.3 V Efac)^2) times its nominal value, negative beyond a few
hundred volts on a short unit, so a loop of units and an on switch has a false solution at kV. Replayed
by hand (`ngspice -i` with the bench's own commands, scratch), the same point kept its string within the
supply through 2.1 ms in one uninterrupted run, and jumped within one 4 ns time step after the second or
third resume (0.75 or 0.8 ms). With the same start, the same halts and everything else equal, the string as it was before, the new
string with 0.42 um switches, with 0.84 um switches and with three fingers of 0.42 um (each finger in the
kit's 0.42 um model bin) all ran on at 33.8 kHz through 1.2 ms; only the 1 um devices, which fall in a model bin of
their own, jumped. Fix: the switches are drawn as three 0.42 um fingers. The drift bench also checks every
node voltage at every look (`wrnodev`); a run with a node beyond 5 V starts again from its start state
with its halts shifted by 0.025 ms, then 0.0125 ms, and fails after the third start, so a false state is
never taken as a point (`tools/drift.py`, FALSE_STATE_V).
The leak bench's operating points met the same state: at ss, 0 C four points of the high range (FT 7
among them) solved to string nodes at kV, while its row, judged at ff, 70 C, had none (`signoff sim` of
the leak bench at each corner, scratch). Its node-set hints still placed the string's nodes as they were
before the order changed, and its check of the string's nodes left out the two new ones. Fix: hints for
lf, lb and lfb at their new levels, and lb and lfb in the check (`benches/leak.sp`): no false state at tt,
ss_cold or ff_hot, and at ff_hot the same figure as before (0.0179%).

## CI time: 121 minutes on a slower machine
The clean-clone `.ci/run` of commit 7e179e6 (empty HOME, machine otherwise idle) exited 0 but took 7258 s,
over 120 minutes: 6289 s of rows and 569 s of planted faults for signoff/drato.toml, 324 s for
signoff/drato_core.toml. Cause: the machine, not the design. The same netlists and decks ran about half as
fast as in the runs of commits 7802a5b and 56f99d2 (signoff/drato_core.toml 324 s against 141 s in the
run of 56f99d2), and the drift bench, three ngspice
processes a corner, hit its 60-minute limit at tt and ff_hot, so the drift row went unmeasured there;
ss_cold read 273.649 ppm/C, and every other row read the same figures as the run of 7802a5b. The runs' wall
times, summed over each bench's folders (a drift corner's folder, with three processes in it, counts once): osc 11430 s, drift 9678 s, line 7936 s, loop 4714 s, restart
2692 s, model 2447 s, tol 2163 s, cal 2007 s, power 1157 s, mirror 707 s, offset 699 s, flow 357 s: about
46,000 s on 8 cores, so the pool was full and an order of the benches alone would not bring it under
60 minutes. The next clean-clone run on the same machine (commit ebfdc6b, which changed documents and the pending list only)
took 5380 s and measured drift at every corner (232.556, 273.649, 263.537 ppm/C), so the machine's speed
also varies from run to run. Not mended: the work itself has to shrink by half (pending `ci-time`).

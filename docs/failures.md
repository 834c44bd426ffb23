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
29.1 kHz, so every bench keeps it at 0.2 us or less.

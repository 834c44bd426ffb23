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

# DRATO datasheet

DRATO is a trimmed nanowatt frequency reference for SKY130. It gives a 32 kHz or 128 kHz clock on a 1.8 V
CMOS output from a 1.62 to 1.98 V supply, over 0 to 70 C, and is meant as the always-on wake-up and
timestamp clock of a sensor chip. The frequency follows F = (1 - Vos/VRING) / (R Ceq), eq. 7 of "A 400 fJ
Per-Cycle Frequency Reference for Internet of Things" (section III): a res_xhigh_po string R, the ring's
charge per cycle Ceq, and a structural, PTAT offset Vos of the OTA that holds the ring's supply VRING at
the string's voltage. The temperature code TC sets Vos and cancels the resistor's coefficient, and the
frequency code FT sets R.

The TC array is binary-weighted on both sides of the OTA's input pair: each TC bit switches 2^k units
onto the VRING side and the same number off the VRES side, over a base of 6 units a side, so
Vos = n UT ln(3 x 36 x (6 + TC) / (37 - TC)). Because both sides move, the codes reach 103 to 240 mV at tt
around the same centre as a one-sided array, in steps of 3.4 mV at mid codes to 5.5 mV at codes 3 and 28
(offset bench, schematic, commit 4affaee). The base is small so that every process corner finds a code:
the corners need 118 to 241 mV at 27 C; the price is steps above the 3 mV that the slope would want.

This is a first cut. Every figure below comes from simulation: the drawn core (mirror, OTA, TC array and
decode) as its extraction with each group's fingers merged, the other blocks as schematic netlists with
estimated wire loads, at the run named beside it. The production trim procedure is preliminary until the
calibration controller exists.

## Pins

| pin | direction | function |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| RANGE | input, 1.8 V CMOS | 0: low range (32 kHz), 1: high range (128 kHz) |
| TC4..TC0 | input, 1.8 V CMOS, MSB first | temperature code, 0 to 31, default 16 |
| FT5..FT0 | input, 1.8 V CMOS, MSB first | frequency code, 0 to 63, default 25; FT4..FT0 are the 5-bit fine trim |
| CLK | output, 1.8 V | the clock; drives one flip-flop clock pin and 20 fF of wire |

Code pins are static. A change of RANGE or FT settles within about 0.5 ms (tt); the clock runs on
through it.

## Characteristics at tt, 27 C, 1.8 V, default codes

Every figure is from the clean-clone `.ci/run` of commit 26e15ff (`signoff run signoff/drato.toml`; the
drawn core as its merged extraction, the other blocks as schematic netlists), except where a row names
another run.

| quantity | value |
|---|---|
| low-range frequency | 32.82 kHz |
| high-range frequency | 130.4 kHz |
| high-to-low ratio | 3.972 (3.959 to 4.008 over the three corners) |
| start-up to 1% of the final period, from the ramp's start | 0.56 ms from a 10 us ramp, 1.40 ms from a 1 ms ramp (at most 1.76 ms over the corners) |
| total power, high range | 315.5 nW (285.9 nW core and ring, 29.6 nW level shifter) |
| line sensitivity, low range, 1.62 to 1.98 V | 979 ppm/V (4306 ppm/V at ss_cold; limit 5000 ppm/V) |
| period overshoot after a one-LSB FT step | 0.2% low range, 2.9% high range (at most 4.1% over the corners) |
| restart after the branch current is forced to zero for 0.3 ms | 0.36 ms (0.32 to 0.48 ms over the three corners) |
| FT step | 1.75% of R at FT = 0 (R at FT 0 is 27.0 MOhm, R(63)/R(0) = 2.10; string netlist, `tests/test_drift.py`) |
| TC step over codes 3 to 28 | 3.42 to 5.45 mV of Vos; codes 0 to 31 span 103 to 240 mV (offset bench, commit 4affaee) |
| high range tap | R/4.06 at every FT code (tap bench: 4.056 to 4.060 at tt), which centres the range ratio on 4 |

The corner figures and the rows that are not met yet are in the README's table of results and in
`signoff/pending`. The drift after trim is not yet within the specification's 150 ppm/C
(`docs/failures.md`).

## Production trim (preliminary)

Both codes are set at test, low range, at the test temperature, with the part's clock counted against
the tester's reference clock.

1. Apply TC = 16 and FT = 25, power up, and wait 5 ms.
2. Set FT by a successive approximation from FT5 down to FT0, waiting 1 ms after each change before
   counting, then keep the nearer of the last two codes to 32 kHz.
3. Choose TC from the frequency at two temperatures (the lot's characterisation gives the code), then
   repeat step 2, since a new TC moves the frequency.
4. Store both codes. The high range needs no trim of its own.

The order of step 3 follows from a case of the design review (S-1 in `docs/design_review.rst`): a code
chosen before the frequency trim tilts the compensation once FT moves the current.

## Plots

The ring plot is of the ring of commit cf9bc22 at tt (ring bench, `signoff sim ... ring --corner tt`, schematic); the start-up plot is the osc bench's 1 ms-ramp run at tt of the clean-clone `.ci/run` of commit 26e15ff (merged extraction of the drawn core). Both are drawn by tools/plots.py.

![Ring alone: frequency and charge per cycle over VRING](plots/ring_f_vring.png)

![Start-up from a 1 ms supply ramp, RANGE switched up at 3.5 ms and back at 4.1 ms](plots/startup_tt.png)

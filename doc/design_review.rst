Design review of the plan
=========================

The plan was reviewed before any circuit existed, by reading the specification, the plan, the kit's
model cards and the reference paper, with hand arithmetic. A second reading of the plan added the cases
S-1 and S-2. Each case below held for the plan. The test or run that covers each one, its figure and its
state are kept in ``docs/review.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 34 12

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - Drift budgeted from R alone; x = Vos/VRING curves, 160 ppm/C at x = 0.28 before quantization
     - high
     - Budget drift from eq. 7 with the ring's own VRING(T); aim x near 0.35 and a flat VRING
     - ring bench, drift row
   * - DR-2
     - A tap of R/3.87 gives a range ratio that drifts from 3.96 to 4.11 over temperature
     - high
     - Four legs a stage, three switched at their sources; tap at exactly R/4
     - range_ratio row
   * - DR-3
     - A one-sided array centred at code 16 can't reach the slow corner's offset
     - high
     - Base and unit sized for code 10 at tt, at least 35 mV of reach each way
     - drift row, trim_coverage row
   * - DR-4
     - The kit's RC spread (-24%/+37%) exceeds a +-24% frequency trim
     - high
     - Six FT bits, LSB 1.5% of the smallest R
     - function_corners row, calibration rows
   * - DR-5
     - The pair's body on VDD moves Vos by about 7.5 mV/V
     - high
     - Pair and array in one n-well on their common source
     - line_sensitivity row
   * - DR-6
     - Level-shifter input charge from VRING depends on VDD, and its contention burns the budget
     - high
     - Cascoded inputs, limited pull-ups, regenerative latch
     - ls bench, line and power rows
   * - DR-7
     - A start-up that senses VRES fires on a RANGE switch
     - medium
     - Sense the branch current through a copy device on PG, limit the kick
     - core_open bench, osc bench settling
   * - DR-8
     - Off-switch leakage at ff, 70 C shortens R by up to 2.5%
     - medium
     - Switch sources held above VSS, stacked range switch
     - leak bench
   * - DR-9
     - The calibration counts during settling and never ends on a stopped clock
     - medium
     - Settle interval, discarded first edge, saturating counter, time-out and flags
     - logic bench (not built yet)
   * - DR-10
     - VRING, Ceq and R were assumed, not derived
     - high
     - Characterise the ring alone first, then set R, Vos and the array from it
     - ring bench
   * - DR-11
     - Calibration on transistors could reach 1.8% of error
     - medium
     - Model within 0.2% at the calibrated code, steps of at most 1.5%
     - calibration_transistors row (not built yet)
   * - DR-12
     - About 80 whole-circuit transients could exceed CI's time
     - medium
     - Bounded TC search, faults on short benches, a time line per configuration
     - CI log
   * - DR-13
     - A fixed tc1 read at build time loses the passive corners and the mismatch term
     - medium
     - Multiply the kit's body expression only, tc1 kept as its expression of sheet resistance
     - tests/test_xhigh_tc.py
   * - S-1
     - TC chosen at the default FT; calibration then moves F by up to 1.32 and VRING by about 10 mV,
       which tilts the compensation by about 110 ppm/C
     - high
     - At each corner calibrate FT, choose TC, then calibrate FT again, and judge drift and
       calibration at that final pair of codes; the datasheet's procedure follows the same order
     - drift and calibration rows (open)
   * - S-2
     - A tap at R/4 of the default code's string is not R/4 at other FT codes, so the ratio reaches
       5.5 after calibration
     - high
     - Split every FT segment 1:3 across the tap and switch both parts together; check the ratio at
       every FT code
     - tap_ratio row

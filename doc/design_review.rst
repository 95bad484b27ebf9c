Monwin: cases of the second review that held for the plan
==========================================================

Cases found by reading the plan and the specification at the second review of the plan, each then run on the circuit. The runs, rows and figures are in the project's review table.

1. Input feedthrough onto the ladder
------------------------------------

Each unit's input pairs couple vinp onto its string-A tap and vinn onto its string-B tap through
their gate capacitances. With 63 units the coupled current runs along both strings in opposite
senses, so the middle thresholds move with the input's slope while the ends, tied to the
references, barely move: a position-dependent delay that makes a third harmonic. No row of the
plan could see it, since the staircase and ramp are slow and the model took only offsets, timing
and current. Held: with 12.5 ohm segments a full-scale 10 MHz tone still moves a middle threshold
by about 1.1 LSB at tt and 2.1 LSB at slow_hot. Kept as the project's row ``feedthrough``, now at
every corner. Fixed in the unit by cancellation: a matched capacitance from the opposite input onto
each tap (vinn onto a_k, vinp onto b_(64-k)) puts equal and opposite charge on it, which brings the
shift to 0.15 LSB at tt and 0.49 LSB at slow_hot.

2. A late enable during the unit strobe
---------------------------------------

A range finder balanced at its edge decides late, so a group's enable and gated clock can rise
with or after the unit strobe. A unit latch that loads only a completed decision would then keep
the previous period's levels, a run of eight wrong bits that majority does not remove. Held for the
plan as written; fixed in the unit: the output latch takes the force level at the strobe and only a
completed StrongARM decision overwrites it. Kept as the project's row ``late_enable``.

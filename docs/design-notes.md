# Monwin design notes

Each design failure met, with its cause and its fix. Figures name the run that showed them: a block
bench run by hand is named by its bench and corner (`signoff sim ... BENCH --corner C`, or a
designer's own run folder where said); the sign-off run is named in the README.

## Ladder

**NMOS trim switches at the bottom of the strings do not turn on at the slow corner.** The plan
trimmed both ends of string A, so one word's switches sit near refn (0.55 V). An NMOS switch there
has Vgs = vdd - 0.55 V: a DC run of one switch (W=10u, L=0.13u) gave 3.7 kohm um at tt and
53 kohm um at slow_cold, against 3.5 kohm um for a PMOS at 0.95 V at every corner. Fix: both words
trim a top segment, trim_hi that of string A (T_63 = a_63 - b_1) and trim_lo that of string B
(T_1 = a_1 - b_63). Each word still moves its own end transition about 64 times more than the other
(ladder bench: far-end ratio 65.9 at tt, 64.3 at slow_cold), so DR-1's independence holds.

**Trim by switched series resistors can't reach outward with practical switches.** Binary
resistors shorted by switches leave each switch's resistance in series; at 12.5 ohm segments the
sum at code 0 exceeded the whole segment. Fix: a one-hot tap switch (16 PMOS of 600 um, ~6 ohm):
exactly one switch carries the string current at every code, so the steps are the resistor steps
(0.0998 LSB at tt, 0.1017 LSB at slow_cold, ladder bench) and the switch's drift between tt and
slow_cold moves the end by 0.012 LSB. Outward travel is 0.26 LSB from the centre code 3 (refp
bounds it), inward 1.2 LSB.

## Bias

**Unit tail sources carried 3.6 uA, not 5 uA.** The mirror's input device was one W=8u device and
the unit sources W=2u: their narrow-width threshold differs (bias bench, tt: 3.60 uA). Fix: the
input device is four W=2u devices (m=4), and its cascode likewise; the units now carry 4.72 to
4.95 uA over the four corners (bias bench). The cascode generator N5 was lengthened (L=3u) so the
input device keeps 0.22-0.30 V of drain voltage at every corner.

## Clock generator

**t_d was 2.7 ns at tt and 3.5 ns at slow_cold** with a 55 fF starving capacitor (clkgen bench),
beyond the 2.0 ns aperture gap. Fix: 4x4 um MIM (~24 fF): t_d 1.43 ns at tt, 1.95 ns at
slow_cold, 1.91 ns at slow_hot, 1.10 ns at fast_hot (clkgen bench), clk_u duty 0.50-0.51.

## Unit comparator (first cut by a helper; run folder notes)

- With resistor loads alone the preamp gain was capped near 2.3 at slow_hot by the 0.95 V inputs
  at 1.08 V. Fix: a PMOS bleed from vbf carries half the load current, so the gain rises at the same
  drop (unit bench: 4.53 tt, 3.30 slow_hot).
- A NAND output latch loaded the StrongARM's outputs by an amount that depended on its stored
  state, so the StrongARM repeated its previous decision (6 wrong decisions at tt). Fix: two equal
  inverters between the StrongARM and the latch.
- A latch of gates with three PMOS in series took 0.6 ns after the StrongARM at slow_hot. Fix: a
  ratioed latch pulled down by NMOS.
- Still open (signoff/pending): the preamp time constant is 2.9-3.4 ns (budget 2.0 ns) and the
  decision time 1.15-1.17 ns at the slow corners (budget 1.0 ns). gm per uA is capped in weak
  inversion and the second stage's input sets the load, so 20 uA, gain >= 3 and a 2 ns pole do not
  close together with offset-sized devices; a fix needs more preamp current or a smaller second
  stage, and is the next issue's.

## Range finder (first cut by a helper)

- A copy of the unit's preamp in the range finder recovered too slowly after a 37 LSB jump
  (preamp output at -3 mV 4 ns later instead of -144 mV), and the latch then decided wrongly
  (rf_edges at tt: win_wrong = 1). Kept: the range finder's own resistor-loaded preamp, which decides
  in 0.35 ns at tt and 0.56-0.57 ns at the slow corners (rf_edges). Still open: its gain (2.0-2.9)
  is below the 3 of the plan, its current 53.5 uA at tt is above the 50 uA budget, and it is not a
  replica of the unit's preamp, so the aperture gap's preamp difference is not zero by
  construction (signoff/pending).

## Encoder and d_cosim

**A 63-bit port reads as zeros through d_cosim with Icarus**: ngspice's bridge holds a port in a
32-bit word (encoder_cosim at tt: cosim_errors = 24). Fix: the cosim top `encoder_cosim` splits
therm into [62:32] and [31:0]; synthesis reads only `encoder`.

## Simulation of the whole macro

**128 s of CPU a period**, measured on the first run of the macro (tt, ~5,000 devices): the full
ramp would have taken hours. Causes found with ngspice's rusage: d_cosim's XSPICE elements make
ngspice cut the truncation tolerance trtol from 7 to 1 (710 against 398 iterations for 5 ns), and
model evaluation is 90 % of the time. Fix: `xtrtol=7` (the analog default again; the encoder is
clocked, so its bridges need no tighter steps), KLU, reltol 1e-3, the default integration method,
and a transient step bound of 0.1 ns: about 17 s a period at tt (speed runs in the lead's folder;
the README lists each bench's figure from the sign-off run).

**Inside the array every unit was unpowered.** ngspice 45 renames a subcircuit port that has the
name of a parameter (vdd) when it stands past about the 100th place of the .subckt line: the node
became `{vdd}`, a floating local node, and every unit output sat at 0 V (a 100-port test deck
reproduces it; 95 ports do not). Fix: cmp_array takes vdd and vss first.

**The trim back end read code 0 at every level**: a `>` inside an ngspice control line is a
redirection (it wrote a file), and a `stop when` breakpoint stays set, so `resume` stopped at once.
Fix: the comparison operator `gt`, and `delete all` before each new breakpoint.

**The trim search found words 0 and 0, and the staircase's top codes were low.** A level applied
two periods before it is read follows a jump of up to full scale, and the units' preamps recover
from overload with their ~3 ns time constant: 9 ns after a jump from -30.5 to +30.5 LSB, unit 62
(0.5 LSB of overdrive) still decided 0 and the code read 61 (trim back end, tt, lead's run). Fix in
the back end: it waits five periods after a level jump of more than 4 LSB, as a tester waits for
its source to settle. The slow recovery itself belongs to the open preamp time constant
(unit_preamp_pole in signoff/pending).

## Benches

**The step bench stopped at tt in the sign-off run of 2026-12-22**: its first step came at the
end of the three warm-up periods, before the first conversion that the bench judges, so the step
had no settled code before it ("too few conversions around it"). Fix: the steps start one period
later. The fixed bench has not been run yet (signoff/pending).

**The trim search chose words 0 and 0, which are worse than the centre words.** At tt the
procedure's own check gave offset -0.023 LSB and gain 0.000 LSB at words 3 and 3, and gain 0.656 LSB
at the words 0 and 0 it chose (trim bench, sign-off run of 2026-12-22). Cause: the back end reads a
code two periods after changing a word, but each tap switch's gate (600 um of PMOS) is driven by a
minimum-size NAND4 of the one-hot decoder, with a time constant of some tens of ns, so the code read
belongs to a ladder still moving between two words. Planned fix (not yet made): decoder gates sized
for the switch gates (a few ns), and the back end waiting for the ladder after a word change.
The ramp met its rows at those words all the same (missing codes 0, DNL 0.25 LSB).

**The power bench's all-on segment stopped with 'timestep too small' at 0.8 ns** in the sign-off
run (gear, reltol 1e-3); with the trapezoidal method the same bench had run: 5.29 mW, current ratio
0.625 (lead's run). Not mended yet (signoff/pending).

# Monwin design notes

Each design failure met, with its cause and its fix. Figures name the run that showed them: a block
bench run by hand is named by its bench and corner (`signoff sim ... BENCH --corner C`, or a
run folder's own deck where said, by what it ran); the sign-off run is named in the README.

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

**The trim search read a ladder still moving (RV-4).** Each one-hot NAND4 (four 1 um NMOS in
series) drove a 600 um PMOS switch gate. Worse, the ladder's decoders had no supply in the macro:
see "The ladder's supply floated" below. Fix: each top segment is two one-hot stages in series
(code = 4k + j: a coarse stage of four PMOS into three 10 ohm segments, a fine one of four into three
2.5 ohm segments; 1200 um switches, two in series about 6 ohm as before), driven by four 2-to-4
NAND2 decoders; 266 devices against 460. The ladder bench's new transient (each word through
3-7-8-7-0-15-0-5-10-5-3, 100 ps bit edges, every tap loaded with 300 fF) gives word_settle_ns 2.94 at
tt, 3.12 at slow_cold, 3.33 at slow_hot and 2.65 at fast_hot, with trim_step 0.099-0.111 LSB and the
far-end ratio 63 (`signoff sim signoff/monwin.toml ladder --corner C`, 2026-12-23, 05:04-05:07).
Failures met on the way: the tap opened during a change (the second polarity of each bit came one
loaded inverter late; it now comes from the pin through a small inverter, and the pull-down is
sized faster than the pull-up: make-before-break, at least one gate of each stage below 0.43 V at
slow_cold throughout); a 4 um pull-up left a 5.5 ns tail at slow_cold (20 um now); the middle node
of a shared NAND stack sat on leakage (a 1 um PMOS keeper holds it at vdd).

**The ladder bench's DC figures were wrong where an operating point fell back to a transient one**:
ngspice then took each trim PWL source at t = 0 and ignored the altered word (a trim step of
1.13 LSB). Fix: each trim bit is a DC source (altered by the sweep) in series with a PWL source
that starts at 0. Still open (RV-9): no operating point of the ladder bench converges by Newton
alone; the decoder's wide devices need gmin stepping at every corner and source stepping in 21 of
the sweep's ops at slow_cold (a 10-device slice with every node driven fails alike with 24 um
devices and converges with 1-8 um ones).

## Bias

**Unit tail sources carried 3.6 uA, not 5 uA.** The mirror's input device was one W=8u device and
the unit sources W=2u: their narrow-width threshold differs (bias bench, tt: 3.60 uA). Fix: the
input device is four W=2u devices (m=4), and its cascode likewise; the units now carry 4.72 to
4.95 uA over the four corners (bias bench). The cascode generator N5 was lengthened (L=3u) so the
input device keeps 0.22-0.30 V of drain voltage at every corner.

### No start-up: the mirror stayed off after power-up (2026-12-25, 06:10-06:47 UTC)

**bias_mirror had a second DC state with no current, and nothing took it out.** vbnc, the cascode
gate of every copy (the pin diode's own cascode N3 too), comes only from P9, whose gate is vbp; vbp
is made by N6/N7, where N7's gate is vbnc. With vbnc at 0 every cascode is off, vbp and vbpc sit near
vdd, P9 is off and N5 holds vbnc at 0; the pin's 20 uA only charges the pin's node. Every bench
started from a DC operating point with an ideal 20 uA source, where the solver's stepping found the
working state, so the fault never showed.

The startup bench (row bias_startup): the mirror with its lines' loads in monwin (1143 NMOS gates W=2u
L=1u on vbn, 252 PMOS gates W=6u L=2u on vbf, the drawn unit's wiring times 63), supply and pin current
rising together from 0 over 10 ns and over 10 us, no initial condition and no node guess, the lines
20 us after the ramp against the working operating point. On commit 7cfd282 (`signoff sim
signoff/monwin.toml startup --corner tt,slow_cold,slow_hot,fast_hot`, 06:12): 618-621 mV at tt and
-20 C, 650-698 mV at slow process at both temperatures, 562-563 mV at fast process and -20 C; only tt
and fast process at 85 C started, by leakage, 1.5-8.3 us after the ramp's end.

Fix: a start-up branch. P13, a weak PMOS with its gate at vss, pulls a node su up; N13, on vbnc,
holds su at vss once vbnc is up; while vbnc is low su is high and N14 pulls vbp down, which turns on
P9 (vbnc) and P10 (vbn) together. Sizes:
- P13 W=0.5u L=10u drew up to 2.0 uA once the lines were up (the mirror's supply current at its
  working point: 105.8 against 103.7 uA at fast process, 85 C, 1.32 V). W=0.15u L=10u drew 0.3-1.0 uA,
  W=0.15u L=20u 0.15-0.49 uA (kept).
- N13 W=1u L=1u keeps su under 3 mV at the working vbnc (0.58-0.75 V); N14 W=0.5u L=0.5u leaks at
  most 7 nA from vbp when off (fast process, 85 C), 0.07 % of P8's 10 uA.

After it (the same command, 06:19): **line_error_mv 0.33 at worst** (slow process, -20 C, 1.08 V;
limit 5). The lines come within 5 mV of the working point 0.78-0.96 us after the 10 ns ramp and are
there at the end of the 10 us ramp. Bias bench (`signoff sim signoff/monwin.toml bias --corner
tt,slow_cold,slow_hot,fast_hot`, 06:48): unit tail current 4.8830 / 4.9371 / 4.7559 / 5.0496 uA
against 4.8829 / 4.9371 / 4.7557 / 5.0464 uA without the branch (06:16); the fast_hot step is N14's
leakage. The bench's i_bias_ua (the pin's 20 uA included) went from 100.96 to 101.25 uA at tt.

**The whole macro from power-up** (bench macro_startup, `signoff sim` at tt and slow_cold, 06:20-06:43,
on commit 7cfd282 with this change in the working tree, from a configuration that added the bench to
signoff/monwin.toml, which now holds it; the bench then also printed the code list, which now goes to
codes.txt; the macro decks had no bias_start.inc yet, which this deck leaves out): every pin source rises with the supply over
10 ns, the clock runs from 1 ns with the supply's swing, the input is the middle of code 32, no
initial condition. 1 us, 125 periods, 22.7 and 22.4 CPU minutes (10.9 and 10.7 s a period, the two
runs side by side).
- tt: clk_u first rises at 60.5 ns. The clock generator's starved stages wait for vbn: 194 mV under
  its final value at 40 ns, 50 mV at 60 ns. That first conversion and every one after it read 32
  (117 of 117); dout shows the third right code at **84.1 ns**.
- slow_cold: clk_u first rises at 93.9 ns; 113 of 113 codes right; the third at **116.2 ns**.
- The lines: vbnc overshoots by 0.30 V (tt) and 0.20 V (slow_cold) near 60 ns, as N14 pulls vbp
  down hard, then falls back with N5. vbf, the bleeds' line, is the slowest: 0.33-0.42 V from its
  final value at the first right code and 45 mV at 400 ns. All three lines are within 5 mV of their
  final values from 0.73 us on at both corners.

**With the start-up branch, the step bench's first segment at slow_cold found no operating point**
(the clean-clone CI run of commit 9ce6d1b, 2026-12-25 06:51-08:18 UTC, SIGNOFF FAIL through it alone):
gmin stepping and source stepping failed, then ngspice's transient operating point stopped ('Transient op
failed, timestep too small'). The same segment with the old mirror converged by source stepping. The 51
macro decks of that run (segments and trim sessions, each run to 0.3 ns from the CI clone, 08:30-09:25
UTC), by how the operating point came:
- lines free, this mirror: gmin stepping 8, source stepping 41, transient fallback 1, failed 1;
- lines free, the mirror of commit 7cfd282: 33, 15, 3, 0. Gmin stepping failed where it had worked:
  the branch turns on at one gmin, a step that the solver could not follow;
- a .nodeset of the lines (typical values): one deck of the first 11 that had converged failed;
- the pin fed by a source with 0.1 V of headroom: 4 of the first 24 fell to the transient fallback;
- the six bias nodes held at the mirror's own working point (.ic), 09:16-09:23: gmin stepping in all 51.

Fix: procedure/ngspice_backend.tcl computes that point when it writes a run's macro.inc (the mirror
alone at the deck's supply and temperature, DC with a node guess, checked to draw its working current)
into bias_start.inc, which every macro deck and trim session includes, as they already start the window
latches by .ic. The lines carry gates only, so the held values are their DC values in the macro. Power
bench on it (`signoff sim signoff/monwin.toml power --corner tt`, 08:59-09:07): 7.16703 mW and ratio
0.779627, against 7.16694 and 0.779625 with the lines free in the CI run; overrange at tt and slow_cold
(08:59-09:05) met, its operating points by dynamic gmin stepping. The macro start-up run leaves the file
out. The other benches with the mirror (offset, kick, feedthrough, aperture, rf_edges) are unchanged.

The offset bench's fixed-seed draws moved with the three new devices, which come before the units in
its netlist: in the CI run of 9ce6d1b sigma was 1.477 / 1.244 mV at slow_cold samples 1 / 2 and 1.799 /
1.471 mV at slow_hot (1.455, no value, 1.649, 1.643 before), repeat_changes 0 in each. So the old stop at
slow_cold sample 2 is gone with its draw; its cause is still not found (pending offset_step_bound).

## Clock generator

**t_d was 2.7 ns at tt and 3.5 ns at slow_cold** with a 55 fF starving capacitor (clkgen bench),
beyond the 2.0 ns aperture gap. Fix: 4x4 um MIM (~24 fF): t_d 1.43 ns at tt, 1.95 ns at
slow_cold, 1.91 ns at slow_hot, 1.10 ns at fast_hot (clkgen bench), clk_u duty 0.50-0.51.
The MIMs were later replaced by NMOS capacitors of the same value ("Mid-run stops" below): t_d
1.37 ns at tt, 1.60 ns at the slow corners, 1.21 ns at fast_hot. Since the aperture gap is measured
with both preamp delays (t_d less about 0.7 ns), t_d went back up for the enable margin: see "The
NMOS capacitors shortened t_d" below.

## Unit comparator

First cut (commit 6853122):
- With resistor loads alone the preamp gain was capped near 2.3 at slow_hot by the 0.95 V inputs
  at 1.08 V. Fix: a PMOS bleed from vbf carries half the load current, so the gain rises at the same
  drop (unit bench: 4.53 tt, 3.30 slow_hot).
- A NAND output latch loaded the StrongARM's outputs by an amount that depended on its stored
  state, so the StrongARM repeated its previous decision (6 wrong decisions at tt). Fix: two equal
  inverters between the StrongARM and the latch.
- A latch of gates with three PMOS in series took 0.6 ns after the StrongARM at slow_hot. Fix: a
  ratioed latch pulled down by NMOS.

Second cut (RV-3, RV-5, RV-7, RV-9; figures from `signoff sim signoff/monwin.toml BENCH --corner C`,
2026-12-23, 04:57-05:07, on the final netlist of the cell):
- **Cost:** the output stage is 11 devices instead of 24: a ratioed latch (out, qb) written by PMOS
  gated by the StrongARM's ap and an, with the force level hi preloaded at clk_u. The cell is 37
  MOS (56 before) and two MIM capacitors.
- **The preload fought the decision.** Passing hi onto out for all of clk_u high fought every
  decision that disagreed with hi: about 30 uA for 3.7 ns, 231 fJ at tt. Fix: the preload paths
  are gated by x1 and x2, so they stop when the StrongARM starts: 61 fJ at tt, 88.7 fJ at fast_hot
  (121 fJ before).
- **A cut gated by x1 alone biased the latch**: the extra gate loaded one StrongARM side, and the
  unit decided 0 at +1/8 LSB (tt). Fix: the hi = 1 path is gated by x2 through an equal device.
- **A shared preload node never flipped the latch** (unit_forced = 1 at tt and slow_cold): the qb
  pull-down gated by the pass path's middle node was held at out's level. Fix: the qb path has its
  own clk_u and hi devices.
- **No direct operating point in the unit bench**: an ideal 5 uA sink into the bench's PMOS diode
  needs gmin stepping on its own; the bench's bias sources now have 100 Mohm of output resistance.
  The preamp's anti-parallel clamp diodes then still took over 300 Newton iterations at slow_cold,
  and without clamps an overloaded input device went into triode (430 fF at vinp). Fix: clamps from
  vdd with crossed gates (0.5u/1u): direct convergence in 10 iterations or fewer at every corner,
  overload input capacitance 312 fF or less.
- **Preamp pole 2.7-2.9 ns with 40 um^2 inputs alone (RV-5).** Fix: 15 uA tails a pair, 36 kohm
  loads, 6u/1u bleed, 5.5u second-stage inputs: tau_pre 1.53-1.80 ns, decision time 0.25-0.91 ns
  (1.17 ns before at slow_cold), unit_recovery 0 errors at every corner (recovery margin 5.9 mV at
  the preamp output at slow_hot, the thinnest).
- **Feedthrough (RV-3)**: 78 fF MIM from vinn onto vra and from vinp onto vrb cancel the charge
  the input pairs couple onto the taps. 70 fF gave 0.16 LSB at tt but 0.60-0.62 LSB at the slow
  corners; 78 fF gives 0.15 (tt), 0.48 (slow_cold), 0.49 (slow_hot), 0.05 (fast_hot) against
  0.55 (1.13 at tt before). About +-0.3 LSB of the remaining shift at the slow corners does not
  follow the input's slope; its cause is not found.
- Still open: second-stage gain 3.85 at slow_hot and 3.51 at fast_hot (limit 4); the late_enable
  bench's operating point (units deselected at t = 0) still takes gmin stepping at tt and
  slow_cold; in a selected unit the preload stops when the StrongARM starts, so a StrongARM that
  never completes leaves out at its previous level, not at hi.

**A full-scale input edge just before clk_u turns the end units the wrong way (step_between, open).**
The step bench at tt (`signoff sim signoff/monwin.toml step --corner tt`, 2026-12-23 17:11, cells of
f5a165b) gave codes 0 and 63 in the first conversion after the rising edge that starts 0.35 ns before
clk_u and the falling one that starts 0.28 ns before it (segment 1; groups 0-1, resp. 6-7, enabled
from the old level, the rest forced to it). The kick bench (benches/kick.sp, same cells, same tt) shows
why: unit 1, 0.5 LSB above T_1 before the rising edge, had p1p - p1n = +25 mV; 0.1-0.2 ns into the
edge it was -42 and -94 mV, o2p - o2n -309 mV at clk_g, and it decided 0, while T_1 itself moved only
0.3 LSB (in the helping sense). A single-unit rerun with ideal taps and the array's own input
waveform repeats it (-97 mV). Cause: as a gate of MA1/MB1 (40 um^2, L = 2u) moves 0.38 V in a few
hundred ps, the tail node lags (ta 0.28 -> 0.39 V while vinp 0.56 -> 0.74 V), the channel charge
grows, and the drain's share of it enters p1n (p1p for vinn), against the gain; only the tail current
(15 uA a pair) takes it back, about 0.5 ns later. Not the tap kick: the middle taps do move
(a28 - b36 by -5.1 LSB, largest about 1 ns into the edge, gone after 4 ns: CFA/CFB put 78 fF x 0.38 V
on each tap at once, the pairs' tail coupling puts back less and later), but the end units' taps
move 0.3 LSB. Tried (figures: kick bench end_errors and step bench outside_codes, both at tt,
2026-12-23 17:30-18:30):
- CNA/CNB, 20 fF MIM from vinp onto p1p and vinn onto p1n (neutralization): 0 end errors at the
  0.35 ns phase, but the preamp pole went from 1.67 to 2.23 ns at tt and 2.33 ns at slow_hot
  (limit 2.0; unit bench).
- The same with 4-unit tails (40 uA a preamp), 27 kohm loads and 8u bleed to buy the pole back:
  pole 1.73 / 1.83 ns, gain 3.66 / 3.12 at tt / slow_hot, unit current +9.6 uA (about +0.73 mW for
  63 units). In the macro t_d fell from 2.65 to 2.48 ns (vbn carries the array's tail kick into the
  clock generator), the edges then land 0.12 ns before clk_u, and the step bench still gave 2 codes
  outside (tap_kick 2.61, input_kick 0.32 LSB); the kick bench with a 0.12 ns phase repeats it
  (2 end errors). Feedthrough 0.60 LSB at slow_hot (limit 0.55).
- The same plus 1.5 kohm rppd gate resistors on MA1/MB1 (CFA/CFB left on the pins): single-unit
  runs keep unit 1 right at both phases; step bench outside_codes 0 at tt (tap_kick 4.26,
  input_kick 0.33 LSB); but the pole is 1.85 / 1.98 / 2.02 ns at tt / slow_hot / slow_cold and the
  feedthrough 0.62 LSB at slow_hot (shift40 on the rising crossing, shift24 on the falling one), so
  two met rows would be lost.
Single-unit runs at tt (ideal taps, the array's input edge): without current, the dip needs 30-40 fF
of neutralization (pole 2.5-2.7 ns), or 20 fF with 2 kohm gate resistors (2.36 ns). The cell is
unchanged; the third attempt is the nearest (signoff/pending, step_between).

Third cut, before drawing (RV-12, RV-13; `signoff sim signoff/monwin.toml BENCH --corner C` on the
schematic, 2026-12-24 01:33-02:31 UTC, commits 90721e1-89d8a75):
- **Pairs 40u/1u and neutralisation, with the review's other sizes, gave a preamp pole of 2.75 /
  2.96 / 2.61 / 2.56 ns** (tt / slow_cold / slow_hot / fast_hot; limit 2.0) with 18 fF of
  neutralisation and 12 fF of wiring on p1. Cause: p1 carried about 128 fF (pair drains and Cgd
  about 50, second-stage gates 33, neutralisation 19, wiring 12) against a pair gm of about
  0.21 mS. Four-unit tails with the 70u loads took pair A out of saturation at slow_hot (VDS 15 mV,
  gain 0.24). Fix: 20 uA tails for gm, 21 kohm loads (rppd 0.5u x 40u) for a lower output
  resistance, the 12u/2u bleed taking 7.5 uA so that the load drop stays 0.23-0.30 V (pair A keeps
  about 0.15 V of VDS at slow_hot): 1.68-1.83 ns with no wiring. Bleeds of 16-20u/2u added more
  drain capacitance than they bought.
- **Neutralisation by the kick bench's end errors** (p1 margin at slow_hot): 2.5u MIM (about 9.5 fF)
  0 errors but 3.6 mV of margin; 3.2u (about 15 fF, kept) 10.2 mV; 3.5u (about 18 fF) 16 mV for about
  0.05 ns more pole. With the new unit the kick bench gives end_errors 0 at every corner (the old
  cell: 4 at tt), and a single-unit sweep of edges 0-0.6 ns before clk_u in 50 ps steps 0 of 26 wrong
  at every corner (old cell 18 of 26 at tt, 26 of 26 at slow_hot). Row kick_end_errors.
- **unit_second_gain at fast_hot (3.51)**: at 1.32 V the high p1 level pushes M21/M22 towards
  triode, and their margin o2 - p1 + VT does not depend on their overdrive, so longer loads alone
  lowered the gain (3.30 at 40 uA, 1.11 at 60 uA). Fix: 35 uA, 46u loads, 8u/0.4u devices: 4.05 at
  fast_hot; decision time at most 0.61 ns (0.91 at slow_cold before).
- **unit_latch_energy at fast_hot**: 102.6 fJ with 4u/0.4u StrongARM inputs; 3u/0.4u kept (95.2 fJ).
- Offset (RV-13): unit_offset_sigma 1.40 and 1.51 mV at slow_cold, 1.55 and 1.75 mV at slow_hot
  (limit 2.0; 2.02 and 2.08 mV before), offset_one_draw 0 (`signoff sim ... offset`, 01:43-01:56 and
  02:18-02:31). The new bench unit_shares prints each stage's share of the input-referred variance
  from the kit's mismatch cards: pairs 0.63, second stage 0.28, loads 0.04, latch 0.03, bleed 0.01;
  estimate 1.56 mV at tt (it undershoots the array's figure: it takes comparator 63's operating
  point and the StrongARM by its input pair alone).
- Trades: a 40u load gives 2.007 ns at slow_cold with 12 fF of wiring on each p1 (1.978 ns with
  10 fF), so the drawing may put about 11 fF on each; a 39u load would give about 1.98 ns but a
  preamp gain of 3.09 and a second-stage gain of 4.03 at fast_hot. The tap kick grows with the new
  pairs (kick bench at tt: 8.35 LSB against 5.05); CFA/CFB at 6.4u would bring it to 6.05 LSB but
  raise feedthrough at slow_hot from 0.33 to 0.48 LSB, so they stay 7.2u. The always-on current
  grows (a deselected unit 47.8 uA against 36.2 at tt, unit bench), so the macro's power rises by
  about 0.17 mW and the current ratio to about 0.66 (est.; limits 7 mW and 0.75).

## Range finder

- A copy of the unit's preamp in the range finder recovered too slowly after a 37 LSB jump
  (preamp output at -3 mV 4 ns later instead of -144 mV), and the latch then decided wrongly
  (rf_edges at tt: win_wrong = 1). Kept: the range finder's own resistor-loaded preamp.
- Cost (RV-7): the 52-device decision logic became a set/reset latch of two gates fed directly by
  the StrongARMs' active-low outputs (16 devices, 56 in the cell against 94). A ratioed hold latch
  tried first was too slow: its set and reset PMOS fought the NMOS keepers, t_win 0.50 ns at tt
  (`signoff sim signoff/monwin.toml rf_edges --corner tt`, 2026-12-23); the NAND latch, with
  nothing fighting, gives 0.34 ns at tt and 0.53-0.55 ns at the slow corners (same command).
- Forcing an open edge (DR-5) by tying a preamp load resistor to use_lo failed at slow_cold: the
  grounded output drew current backwards through the input devices and pulled the other output to
  about 0.35 V, below the StrongARM's threshold (31 wrong periods at slow_cold, none at tt). Fix: the
  open edge is handled in the latch gates, two devices an edge.
- The StrongARMs' tail nodes rested on leakage with clk_rf low (1.77 V, above the supply, in a
  Newton-only solve): each has a precharge PMOS now (RV-9).
- The bench's ideal current sink on the PMOS vbf reference kept Newton from converging even with no
  cell attached; vbf is now made from an NMOS copy of vbn, as bias_mirror does.
- Still open: preamp gain 2.0-2.8 against 3 (PMOS bleed loads would fix it but do not fit the
  device count), 53.5 uA at fast_hot against 50 uA, and the operating point at slow_cold and
  fast_hot still takes ngspice's dynamic gmin stepping (signoff/pending).
- **The whole macro stopped on a long full-scale tone (RV-16).** A scratch run of the macro at tt
  (tone 10.7 MHz, words 3 and 3, segments of 37 periods shifted by 0, 37, 74 and 111 periods,
  2026-12-24 01:20-01:50) stopped in the segment shifted by 74 periods: 'Timestep too small; time =
  97.1615 ns, timestep = 1.25e-22: cause unrecorded'. In the last accepted step (33.6 ps) all 16
  StrongARMs of the range finders fire together: their drains fall from 1.233 V (kicked above vdd by
  the clock) to 0.72-0.76 V and their clock tails from 0.80-0.92 V to 0.37-0.46 V (13 V/ns); on a
  full-scale input a preamp output sits at the rail and the tails rest at 0.92 V (about 0.7 V on the
  ramp), the event of the earlier tail-precharge stop, smaller since then but not gone. The review's
  r3_cmc warnings (V(i1,c) > vmax) need more than 9.9e9 V, the model's default, so they come from
  runaway Newton iterates at the operating point, not from a real bias; the ladder was not changed.
  Fix: the clock tails M13 and M25 at 0.75u/0.13u (1.5u before) halve the rate at which the 16 tails
  fall. The failing segment, shifts of 18 and 55 periods at tt and the failing segment at slow_hot
  then ran through 297 ns, and the failing deck with print steps of 0.05 and 0.2 ns through 129 ns
  (2026-12-24 02:56-03:27). A clk_rf driver of half the strength (clock generator) also ran through
  and was not kept (its effect on t_d not measured). Cost: t_win 0.57-0.58 ns at the slow corners
  (0.52-0.54 before; limit 0.6), 0.36 at tt, 0.27 at fast_hot; rf_edges rows otherwise unchanged
  (`signoff sim signoff/monwin.toml rf_edges --corner C`, 02:54-03:09). The element on which ngspice
  fails is not identified (pending: rv16_long_tone).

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
and a transient step bound of 0.1 ns: about 17 s a period at tt (runs of a 7-period deck of the
macro at tt, 2026-12-22; the README lists each bench's figure from the sign-off run).

**The ladder's supply floated in the macro** (found by the ladder's designer in a sign-off
deck, then seen as the node xdut.xarr.{vdd} in a `.save all` run of the macro at tt, 2026-12-23):
the same renaming as below struck the ladder's instance line inside cmp_array, where vdd stood at
the 138th place, so the trim decoders ran from a floating node at about 0.8 V fed by leakage
(decoder nodes nha/nla at 0.76-0.81 V). Fix: the array's supply is called vdda (spice/cmp_array.sh),
and the offset bench gives the ladder a supply net vddl.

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
(0.5 LSB of overdrive) still decided 0 and the code read 61 (the trim back end at tt run by hand, `tclsh procedure/trim.tcl`, 2026-12-22). Fix in
the back end: it waits five periods after a level jump of more than 4 LSB, as a tester waits for
its source to settle. The slow recovery itself belongs to the open preamp time constant
(unit_preamp_pole in signoff/pending).

## Drivers and glue

**The force level of group 0 arrived 0.45 ns after the unit strobe** (step bench at tt, commit
6853122's cells with this tree's benches, `signoff sim signoff/monwin.toml step --corner tt`,
2026-12-23): hi_g = W_(g+2) | hi_(g+1) rippled through six drivers at about 0.25 ns a stage, so
after a rising full-scale step hi1 and hi0 were still low at clk_u (signed margins -0.20 and
-0.45 ns; 133 (conversion, comparator) pairs counted against invariant 1 in three of the four
segments). Fix: each driver's hi_in comes from a two-level OR tree in spice/monwin.spice,
up_k = W_k | ... | W_7 (sg13g2_or2/or3/or4). The same bench then gave enable margin 0.443 ns and 0
deselected decisions.

**At the ss process the deselected units kept their old level** (staircase at slow_cold, `signoff
sim signoff/monwin.toml staircase --corner slow_cold`, 2026-12-23, 06:00, second-cut cells): 45 of 64
levels wrong, each by whole groups (level 0 read 48), and the trim search on the ss process, which
reads the same codes, returned trim_lo = 15. The unit preloads its output latch with hi through two
small NMOS against the latch's keeper; eight units of a group pull on one hi line at once, and the
driver's 1 um NMOS let hi rise to 0.13 V at slow_cold, so out only fell to 0.70 V and sprang back
(a rerun of the first 30 ns with the nodes of unit 40 saved). The unit bench drives hi from an
ideal source and could not see it. Fix: the driver's hi inverter is n 4u / p 8u and its NOR n 1u /
p 2u; hi then stays below 0.02 V in the same rerun.

## Start of a simulation (RV-6, RV-9)

**The units' output latches start metastable.** After ngspice's operating point of the whole macro
at tt, 60 of the 63 units' q/qb pairs sat at 0.581 V together (a `.save all` run of the first
0.7 ns, kit typical corner, 2026-12-23): a static cross-coupled latch with its clocks low has its
balanced point as a solution, and gmin stepping lands on it. The latches then resolve in the first
nanoseconds, all at once; with a 0.1 ns step bound one such start stopped at 0.63 ns with
'timestep too small' (same deck), the failure that the power bench's all-on segment met in the
sign-off run of 2026-12-22. Fix: the unit's output stage is a ratioed latch with unequal
devices (see Unit comparator); after the operating point of the macro with the second-cut cells no
output latch node lies between 0.3 and 0.9 V (`.save all` run of 0.3 ns at tt, 2026-12-23).

**Mid-run stops ('timestep too small') came from the clock generator's MIM capacitors.** With the
second-cut cells, `signoff sim` runs of 2026-12-23 stopped at quiet moments: the staircase at tt at
17.18 ns and at 58.17 ns (segment 0), the step bench at slow_cold at 202.6 ns (segment 3), the trim
search on the ss process at 42.6 ns. Rerun alone, each stop repeated to the picosecond; in `.save
all` reruns the fastest nodes at the stop were always the clock generator's delay nodes d1 and d2
(and the inner node of their MIM capacitors), crossing mid-rail at about 1 V/ns; nothing else moved
faster than 0.1 V/ns. The kit's cap_cmim puts 55 mohm in series with its plate: a pole near 1 fs
on a node that slews every period. With the two 4 x 4 um MIMs replaced by ideal 24.5 fF capacitors,
the 58.17 ns stop went away (same deck); reltol 5e-4 or 1e-4 also passed it, at 1.35 and 2 times
the time points. Fix: NMOS capacitors (W 2u, L 1u; 23-26 fF from 0.5 to 1.1 V, where the timed
edges run) in place of the MIMs. t_d is now 1.37 ns at tt, 1.60 ns at slow_cold and slow_hot and
1.21 ns at fast_hot (clkgen bench, `signoff sim ... clkgen aperture --corner tt,slow_cold,slow_hot,fast_hot`,
2026-12-23), against 1.10-1.95 ns with the MIMs. Before the cause was found, an 18 x 18 um MIM (C4)
was put on the bias pin's own node in bias_mirror, after one rerun without the encoder named that
node ("trouble with node ibias"); that node is static, and C4 stays as the pin's decoupling.

**The NMOS capacitors shortened t_d at the slow corners, and the enables now come late there**
(open). With the MIMs t_d was 1.95 ns at slow_cold; with the NMOS capacitors of the same value at
mid-rail it is 1.60 ns in the clkgen bench and about 1.5 ns in the macro (the MOS capacitor falls
below its threshold, where the timed edge ends). In the step bench at slow_cold (`signoff sim
signoff/monwin.toml step --corner slow_cold`, 2026-12-23, 06:23, the closing cells) group 4's enable
rose 0.61 ns after clk_u after a full-scale step and its gated clock 0.86 ns after it; one
conversion then had four deselected bits off their force level (code 59 for 62), and at slow_hot
the margin was -0.24 ns. Fix: each delay capacitor is two W=2.2u L=1u NMOS fingers (about 55 fF):
t_d 2.54 ns at tt, 2.74 ns at slow_cold, 2.78 ns at slow_hot, 2.32 ns at fast_hot (clkgen bench), and
the aperture gap 1.64, 1.77, 1.77 and 1.48 ns against 2.0 (aperture bench; both `signoff sim
signoff/monwin.toml clkgen aperture --corner C`, one run a corner, 2026-12-23 11:30). Three
fingers gave t_d 3.0-3.5 ns and a gap of 2.2-2.5 ns, over the limit (same command, 11:20). The
architecture's plan of t_d 1.0-1.6 ns is left: the range finder's decision after a full-scale step
and the drivers' settling take more than that at the slow corners. The encoder's setup stays about
4 ns at 125 MS/s (therm settles about 1 ns after clk_u). Result in the macro (`make test` on the
working tree, 2026-12-23 12:20): t_d 2.65 ns at tt, 2.75 at slow_cold, 2.82 at slow_hot and 2.47
at fast_hot (step bench); enable_margin 1.64 and 1.70 ns at tt and fast_hot but still -0.21 and
-0.20 ns at the slow corners, and deselected_forced 0 bits at every corner (was 4 at slow_cold).
Still open: more t_d would pass the aperture gap at the slow corners; the range finder's decision
after a full-scale step has to get faster (signoff/pending).

**The range finders' precharged tails stopped the macro's runs.** In the runs of 2026-12-23 on the closing
cells, four of 28 macro bench runs stopped with 'timestep too small': the ramp at tt (segment 2,
65.2 ns), and the staircase, step and trim corner run at fast_hot. A `.save all` rerun of the ramp's
segment repeats its stop to the picosecond, at the instant the 16 range-finder StrongARMs fire: their
tails, precharged to vdd by the PMOS that gave them a DC state (RV-9), are lifted to 1.25 V by
clk_rf and fall to 0.34 V in 65 ps, all alike. The same instant stopped the staircase at 17.18 ns
before the clock generator's MIMs went; with the first cut's range finder that deck ran through
(2026-12-23, a deck with the old rf_window's netlist in place of the new one). Fix: no tail
precharge. The same segment deck with the two precharge PMOS taken out of the netlist ran through
to 75 ns, and the unchanged deck stopped again at 65.18 ns (ngspice, one thread each, 2026-12-23
11:00). Without the PMOS each tail rests one Vgs below the higher preamp output, the input pair
working as a source follower from the precharged drains: a driven level, so RV-9 still holds, and
at clk_rf the tail starts from 0.72 V (tt, the ramp segment above) instead of 1.25 V. rf_edges is unchanged by it (t_win 0.34 ns
at tt, 0.52-0.54 ns at the slow corners, 0.25 ns at fast_hot; i_rf 49.3, 45.6, 47.4 and 53.1 uA;
`signoff sim signoff/monwin.toml rf_edges --corner C`, 2026-12-23 11:25). That instant was only one
of many: see the next note.

**The macro's runs stopped after long time steps into the clock generator's timed edge.** With the
tail precharge gone and t_d at 2.5 ns, `make test` on the same day (11:36) stopped in the trim search
at tt (91.45 ns), at 1.2 V on the ss process (43.29 ns) and on the ff process (107.33 ns), and in the
step bench at tt (51.47 ns). Each stop lies 2.1-2.5 ns after a clk edge, where the clock generator's
starved node d2 crosses mid-rail and d3 and clk_u begin to switch, and each follows steps of 0.2-0.5
ns (the 0.5 ns bound then in benches/macro.py) across the slow ramp; ngspice records no trouble node.
Tried, on segment decks run alone (ngspice, one thread, 120 ns, 2026-12-23 12:00-12:15):
- MOS capacitors in place of the bias line's four MIMs: 3 of 4 decks still stopped (ramp at tt at
  3.35 ns, step at tt and ff), so the MIMs' series resistance was not this cause;
- ideal 55 fF capacitors in place of the clock generator's NMOS capacitors: the ramp deck stopped at
  3.33 ns, so the MOS capacitor's curve was not it either;
- the encoder's d_cosim and bridges taken out: the ramp deck ran on; the step deck ran past its stop
  and stopped later at the bias pin's node ("trouble with node ibias");
- a 0.1 ns step bound: all five decks (ramp at tt; step at tt, ss and ff; step at ff with the
  closing cells) ran 120 ns, in 2.7-2.9 minutes each (the one deck that also ran through at 0.5 ns,
  step on the ss process, took 3.1 minutes there).
Fix: a 0.1 ns step bound in the macro benches and in the trim back end. The cause inside ngspice
(why a rejected step across that edge could not be retried with the encoder's event-driven bridges
in the circuit) is not found. Result (`make test` on the working tree, 2026-12-23
12:20): none of the 28 macro bench runs and none of the trim searches stopped; the ramp at tt gives
0 missing codes and DNL +-0.25 LSB at the words 3 and 3, the staircase 0 wrong levels at all four
corners.

## Drawn core

The unit comparator drawn by layout/cmp_array.tcl (`make layout`; signoff/cmp_array.toml; picture:
![the drawn unit comparator](cmp_unit_layout.png)). Failures
met on the way to a clean `signoff run signoff/cmp_array.toml --only drc,lvs,pex` (2026-12-23):

**The two inputs were shorted (LVS: ports vinp and vinn shorted).** Cause: each feedthrough cap
reaches its nets through a via stack and a Metal2 stub at the same x for both caps; CFA's stub to
the vinn track ran up through CFB's top-plate stack (vinp). Fix: each cap's stacks and stubs have
their own x (1 um apart).

**A resistor was no device (LVS).** Cause: Magic writes rppd without EXTBlock (111/0) (tool notes);
the first fix drew it over the resistor's heads only, since the body is the marker (128/0) and not
GatPoly. Fix: layout/extblock.py grows body and heads by 0.18 um, as the kit's Magic output rule.

**Every finger failed pSD.j (nMOS) or pSD.i (pMOS): 67 of them.** Cause: the kit's Magic generator
puts the guard ring 0.22 um of pSD from the gate's end on the side without a gate contact; the
kit's KLayout deck asks 0.30 um. Fix: `set_y_to_guard 0.40` on every finger.

**The narrow fingers (w = 0.15 to 1 um) failed M1.b, M1.d, V1.b and M2.b.** Cause: a single-cut
source or drain contact has 0.07 um2 of Metal1 (minimum 0.09), and the gate contact's Via1 and
Metal2 stood 0.18 um from the source and drain vias. Fix: each such contact's Metal1 widened
outward, away from the gate, and `gate_to_polycont 0.40`.

**Minimum area of Metal2 on the resistors' upper heads and of Metal3/Metal4 in the caps' stacks.**
Causes: the heads stood on the vdd track itself (a stub of zero length), and a stack's via pads
alone are 0.06 um2. Fixes: the strings hang 0.3 um below the top channel; the stacks get 0.4 um
square Metal3 and Metal4 pads, and they stand in a row's band, where no track runs.

**The extracted units raised the feedthrough above its limit at the slow corners.** The feedthrough
bench on the extracted units (`signoff run signoff/cmp_array.toml`, 2026-12-23 17:51) gave 0.569 LSB at
slow_cold and 0.594 at slow_hot (limit 0.55), against 0.480 and 0.493 LSB on the schematic
(`signoff sim signoff/monwin.toml feedthrough`, same day). Cause: in each pair's gate channel the
input's track ran beside its own tap's track: 7.6 fF from vinp onto vra and 7.7 fF from vinn onto
vrb, the direction that the 78 fF MIM cancellers do not cancel. Fix: a vss track between them
(0.31 and 0.39 fF left); 0.462 LSB at slow_cold and 0.513 at slow_hot (`signoff sim
signoff/cmp_array.toml feedthrough`).

### The unit redrawn compact (RV-10, RV-11)

The first drawing (78.8 x 91.8 um) gave each finger its own diffusion and ring and put 71.9 fF of
wiring on p1n and 63.8 fF on p1p (15.4 fF between them), which would have doubled the preamp pole.
The second (layout/cmp_array.tcl, 2026-12-24): 34.28 x 91.4 um (3137 um2 against 7234; a row of 32
units 1.10 mm). Pairs A and B ABBA in 8 fingers of 10u/1u each on shared diffusion with one ring;
tails interleaved ABBAABBA; bleeds two 6u/2u fingers a device on a shared drain; second stage
M22 M21 M21 M22 in 8 fingers of 2u/0.4u with the clamps in the same ring; shorted dummies at both
ends of each matched group (LVS drops them); p1p and p1n meet in one channel between pair B (drawn
upside down) and pair A, both pairs with p1n on their outer drains; the loads lie along the row as
turned rppd strips with a dummy strip at each end; the neutralisation MIMs over their output's lane.
Wiring from the extraction (`signoff run signoff/cmp_array.toml --only drc,lvs,pex`, sum of each
net's C lines in its extracted netlist): p1p 13.73 fF, p1n 14.48 fF (0.75 fF apart; limit 15 fF a
node, 2 fF apart); ta 33.0, t2 29.5, tb 23.7, ap 22.6, out 21.4, an 20.2, o2n 19.8, o2p 19.4, qb
17.6, x2 16.5, x1 16.3 fF. The pitch is 34.28 um, not 30: the bleeds with their dummies and their
own n-well ring take 16.4 um of pair B's row (without the bleed dummies about 29.8 um; one 12 um
finger a bleed would shorten the row but add about 3 fF of drain to each p1, est.).
Failures met on the way, each fixed: TopMetal2 ports open (via5/via6 painted at cut size, so Magic
wrote no cut: painted at 0.62 and 1.9 um); p1p shorted to p1n (two drain stubs overlapping in the
shared channel: a stub-clash check stops the build, and p1n went to the outer drains); notches on
Metal3/4 (0.21 um pads on 0.2 um tracks: tracks 0.21 um); minimum area on Metal2-5 (lone via pads:
0.6 um minimum on tracks and lanes); SalBlock space (a resistor head 0.75 um from a longer strip:
1.2 um apart); a rail tie outside the cell; vertical load strips reaching the pMOS channel (the loads
now lie in their own band); dummies with separate vias 0.2 um apart (terminals meet on Metal2 first).
Steps of p1p / p1n wiring: lanes side by side 64.7 / 59.3 fF; one output channel 37.4 / 35.4;
sources routed away, partial contact coverage (pairs' contacts on the middle 25 % of each finger,
under 30 ohm a finger against 21 kohm loads, est.) 18.3 / 17.5; caps over their own lane 17.4 / 16.8;
load ends straight down 16.3 / 16.5; final 13.73 / 14.48.
Row lines (RV-11), by calculation (extraction gives capacitance only): vinp, vinn, clk_u, clk_g, en,
hi, vbn and vbf on full-width TopMetal2 lines 2 um wide, vdd and vss 3 um (TopMetal2 0.011 ohm/sq,
the kit's typical figure): 189 mohm a pitch on a 2 um line (6.0 ohm along 32 units), 126 mohm on
the supplies. Fed from a row's centre (16 units each side, the far unit's lag R C N^2 / 2 less the
nearest's R C N / 2): vinp and vinn with 285-287 fF a unit (265 fF of gate, 20 fF of line) 6.5 ps of
skew (27.5 ps fed from an end: the row must be fed from its centre; limit 25 ps); vbn 6.3 ps and vbf
9.7 ps (loads estimated from gate area); clocks and group lines under 1 ps. Supply drop at about
80 uA a unit (est.): 1.3 mV at the far unit from the centre, 5.1 mV from an end.
Planted layout fault (tests/faults/lay1_pair_a_gate_on_tap.patch, [[fault]] in
signoff/cmp_array.toml): the gate of pair A's last finger on the tap vra instead of vinp, a slip in
the row's gate list; the layout builds and passes DRC, and LVS fails (`signoff run
signoff/cmp_array.toml --only faults`: caught by lvs:cmp_unit). A first try, a pair A drain on p1p,
was stopped by the script's own stub check, which is a crash and not a catch.
Feedthrough on the new extracted unit (`signoff run -j 2 signoff/cmp_array.toml`, 2026-12-24
01:59-02:09, with the unit's sizes of 90721e1): 0.169 LSB at tt, 0.474 at slow_cold, 0.390 at slow_hot,
0.150 at fast_hot (limit 0.55).

### The drawn unit on its extraction: the latch rows (open)

With the unit's layout key in the models configuration (so every bench simulates the extracted
unit), the unit bench at slow_cold (2026-12-24 02:50 UTC, layout of commit 0abc180) gave preamp
pole 2.148 ns (schematic 1.833), no output crossing, unit_wrong 4, unit_forced 2 and 116 fJ.
Causes (hand runs of the unit deck on both netlists at slow_cold, 02:54-02:56): the wiring tilted
the StrongARM towards 1 (o2p - o2n read -17 mV just before clk_g and +16 mV 20 ps after it: the clk_g
track lay beside o2p's, 1.58 fF against 0.13 fF to o2n, and the latch's lanes coupled ap-an 7.7 fF,
ap-x2 4.3 fF); the output latch's preload (0.15-0.3 um devices) could not move out's 21 fF (0.51 V
1 ns after clk_u); and the StrongARM regenerated slowly on about 13-22 fF a node. A trial on a branch
(layout: the latch channels' tracks ordered symmetrically, o2p and o2n shielded from clk_g, lanes
1 um apart in a balanced order; schematic: StrongARM cross pair 2u, output latch doubled) removed the
wrong and forced periods on the extraction at every corner (03:18-03:21), but left unit_decision at
1.35 ns (slow_cold) and 1.44 ns (slow_hot), the pole at 2.15 ns (slow_cold) and the decision energy
at 175-297 fJ (limits 1.0 ns, 2.0 ns, 100 fJ); on the schematic the doubled latch gave 3 wrong periods
and 109 fJ at fast_hot (`signoff sim ... unit`, 03:28). Not merged: the unit keeps the schematic's
sizes, and the macro benches keep simulating the schematic unit until the StrongARM and the output
latch are drawn compact (shared diffusion, a few fF a node) and p1 loses about 10 fF a side
(pending: drawn_unit_in_macro).

### The latch drawn compact, and the drawn unit on its extraction again (2026-12-24, 06:57-09:40 UTC)

The second stage was redrawn for its new sizes (M21/M22 10u/0.3u in four fingers ABBA, MT2S 8 units
beside MT2F, R21/R22 37u), the StrongARM and the output latch in four small rings, mirror images
about the StrongARM's axis (ML1/ML2 on a shared lt, ML5/ML6 on a shared vdd, each write's gate above
the StrongARM gate of its net), clk_g's and clk_u's TopMetal2 lines beside the latch. Wiring from the
extraction (fF, before -> now): ap 22.6 -> 7.56, an 20.2 -> 7.39, x1 16.3 -> 6.64, x2 16.5 -> 6.71, out
21.4 -> 5.52, qb 17.6 -> 5.23, lt 8.4 -> 2.93; o2p 19.4 -> 16.06, o2n 19.8 -> 16.00; p1p 13.73 -> 13.20,
p1n 14.48 -> 13.85; ta 33.0 -> 27.0, tb 23.7 -> 22.0. 34.28 x 88.1 um (pitch unchanged: pair B's row
with the bleeds, 33.98 um, sets it). DRC, LVS, extraction and both layout-side faults pass (`signoff
run signoff/cmp_array.toml --only drc,lvs,pex,faults`). Inner nets now carry their schematic names
as labels. Failures met, each with its fix:
- **No output crossing at all** with only the second stage redrawn (slow_cold: forced 2, wrong 4, 116
  fJ): the old latch wiring. The two-row compact latch: wrong and forced 0, decision 1.218 ns.
- **Decision above 1 ns**: out and qb ran on both sides of the StrongARM (about 10 fF each) and lanes
  coupled 2.6-2.8 fF (x1-x2, qb-x1, out-x2); the output latch in rows of its own and the lanes apart:
  0.993 ns at slow_cold. With 1.56 mV of overdrive the decision follows the symmetry: clk_g's lane on
  the axis 1.083 ns at slow_hot, mirror-ordered channels 1.002 ns.
- **Two wrong decisions at fast_hot**: o2p 16.03 fF against o2n 17.10 fF (o2n-t2 7.43 against o2p-t2
  6.12); t2 between them in their channel (16.06 / 16.00 fF): wrong 0, 9 ps more at slow_hot.
- **The energy figure moved with hi's neighbour** (hi's edge at 40.6 ns lies in the quiet-current
  window 39.6-41.4 ns of the unit bench): hi's lane beside vdd's raised 116 to 127 fJ at slow_hot with
  no latch node changed; the clock and hi lanes have no long neighbour now. The bench's quiet window
  is a point to check (not changed).
The unit bench on Magic's extraction (layout key in, 07:52-07:56; schematic beside it): pole 2.012 /
2.214 / 1.994 / 1.823 ns (1.741 / 1.921 / 1.769 / 1.573), decision 0.532 / 0.949 / 1.012 / 0.450 ns,
energy 141.6 / 110.0 / 113.0 / 201.4 fJ (65 / 48 / 50 / 94) at tt / slow_cold / slow_hot / fast_hot;
gains, forced and wrong met; unit_recovery met at the slow corners (margins 19.6 and 14.3 mV);
feedthrough 0.449 / 0.370 LSB at the slow corners. Why they stay open: with p1's wiring scaled to
5 fF in a diagnostic deck the pole is still 2.06 ns at slow_cold (the extraction adds 0.25-0.3 ns
at every corner, not all from p1); halving every latch node's wiring leaves 138 fJ at fast_hot,
where the schematic alone has 94 fJ: both need a circuit change (the preamp's load or current, a
leaner latch), not layout. So the macro benches keep the schematic unit (pending drawn_unit_in_macro).

**The extracted unit costs 1.77 times the schematic's CPU a macro period.** `signoff sim
signoff/monwin.toml overrange --corner tt` in two copies of the same tree, one with the unit's layout
key, started together (2026-12-24 08:36-08:45 UTC): 21.1 s a period against 11.9 s (an earlier pair
on commit 9d37176, 06:58-07:08: 22.6 against 13.1 s, 1.73). Cause: Magic's netlist has a device a
finger (80 transistors a unit against 37) and the shorted dummies (10 transistors, 6 resistor strips);
the 351-380 capacitors cost little (a copy with them removed was no faster). A netlist with each
device's fingers merged and the dummies dropped ran at 1.05 times the schematic (08:01). Merging with
Magic's own `ext2spice merge aggressive` writes each merged device with one finger's junctions and
m, which put 28 fF more on the input and 0.33 ns on the pole; merging by layout/flatten.py,
layout/extract.tcl and layout/merge.py (w and junctions summed, ng the fingers, so mismatch sees the
whole area) gave pole 1.989 / 2.179 / 1.962 / 1.810 ns, close to Magic's own, but decision 0.1 ns
slower (1.047 ns at slow_cold, 1.119 at slow_hot) and 2 wrong periods at fast_hot, not yet
understood; that path stays on a branch (integ). CI's schedule model (the clean-clone run's bench
costs): about 85 minutes with the schematic unit after the bench changes below, 141-144 with the
unit as extracted, 89 with its fingers merged.

**Bench changes for CI's time** (`signoff sim ... --corner tt`, each before and after in one tree,
2026-12-24 07:05-08:20): ramp, staircase and tone decks end at the last read conversion's dout (a
period less a segment; tone at tt 35.97 dB and h3 -49.06 dBc both ways, 68.62 -> 67.62 periods); the
staircase in two segments of 32 levels (every figure the same, 111 -> 99.75 periods, 23.3 -> 18.7 CPU
minutes); the step bench in a first segment and three more (rows unchanged, 46 steps within +-0.6 ns
of clk_u, 212.1 -> 197.5 periods, 46.4 -> 42.6 CPU minutes; en_margin 1.108 -> 1.049 ns at tt as steps
change segment); `make test` runs eight benches at once with two segments each (a peak of about 18
simulations, against 34 with four). The order of the [[bench]] blocks does not set the start order:
sign-off starts benches in the order of the first row naming them.

## Benches

**The kick bench (benches/kick.sp) stands for the step bench's kick figures at block level.** The
array (ladder and 63 units) with the bias mirror, ideal clocks, enables and force levels as the
windows of the old and new level would set them, and steps through 50 ohm at 0.35, 0.85 and 0.12 ns
before clk_u and 0.15 ns after it. At tt on the cells of f5a165b: tap_kick 5.05 LSB, input_kick
0.240 LSB, 4 end errors (0 and 63 at both near phases), against 4.84, 0.223 and 2 codes outside
from the step bench, whose nearest phase at t_d 2.65 ns is 0.35 ns (with a 1.35 ns phase in place of
the 0.12 ns one: 5.05, 0.230 and 2); 3.5 minutes on one thread (2026-12-23). Its timing is that of
tt: at slow_hot it gives 5.09 and 0.260 LSB against the step bench's 4.1 and 0.37.

**The step bench's input kick counted a strobe inside the source's own edge.** A step whose 100 ps
edge began 20 ps before a strobe was not excluded (the exclusion began at the edge's midpoint), and
the kick read 13.8 LSB. Fix: strobes from the edge's start to one period after it are excluded;
0.27 LSB at tt (step bench, 2026-12-23).

**Full-scale steps kick the ladder by several LSB at the next strobe.** The step bench at tt
(2026-12-23, cells of 6853122) gave tap_kick 8.7 LSB: a middle threshold a28 - b36 moved from -50 to
-158 mV at the first strobe after a falling step, and returned by the second. The first conversion
after four of the 32 steps read 0 or 63 (outside_codes = 4). Cause: the input feedthrough of RV-3,
here as a 0.78 V step through 63 units' gate capacitances. Fix: the cancellation in the unit
(matched capacitance from the opposite input onto each tap).

**The step bench stopped at tt in the sign-off run of 2026-12-22**: its first step came at the
end of the three warm-up periods, before the first conversion that the bench judges, so the step
had no settled code before it ("too few conversions around it"). Fix: the steps start one period
later; the bench was then rewritten for RV-1 and RV-2 (step.py's header) and runs at every corner.

**The trim search chose words 0 and 0, which are worse than the centre words.** At tt the
procedure's own check gave offset -0.023 LSB and gain 0.000 LSB at words 3 and 3, and gain 0.656 LSB
at the words 0 and 0 it chose (trim bench, sign-off run of 2026-12-22). Cause: the back end reads a
code two periods after changing a word, but each tap switch's gate (600 um of PMOS) is driven by a
minimum-size NAND4 of the one-hot decoder, with a time constant of some tens of ns, so the code read
belongs to a ladder still moving between two words (and, as found later, the decoders had no supply
in the macro). Fixed: see "The trim search read a ladder still moving" under Ladder; with the new
ladder the search at tt returns 3 and 3, offset -0.023 and gain 0.000 LSB at tt (`signoff sim
signoff/monwin.toml trim --corner tt`, 2026-12-23).
The ramp met its rows at those words all the same (missing codes 0, DNL 0.25 LSB).

**The trim search on the ss process chose trim_hi 2, which is worse than the centre word 3**
(open, not a row's miss). In the run of `make test` on the working tree of 2026-12-23 12:20 the
search at 1.2 V and 27 C returned 3 and 2 on the ss process: before the search (words 3 and 3) the
procedure's own check gave offset -0.023 LSB and gain 0.000 LSB, after it offset 0.047 and gain
0.141 LSB (trim bench at slow_cold and slow_hot; within the rows' limits). On tt and ff it returned
3 and 3. Not analysed yet: the bisection's reading of T_63 one word either side of 3 on ss.

**The power bench's all-on segment stopped with 'timestep too small' at 0.8 ns** in the sign-off
run (gear, reltol 1e-3); with the trapezoidal method the same bench had run: 5.29 mW, current ratio
0.625 (`python3 benches/power.py` at tt with `.option method=trap`, 2026-12-22). Cause and fix:
see "Start of a simulation" and "Mid-run stops".

**The step bench's enable margin at the slow corners is the drivers' own gated strobe, not a late
enable** (open; found on the third attempt at the row, whose brief asked for a faster range finder).
step.py takes a clk_g rise as the group's own strobe only within 0.15 ns of clk_u (STROBE_EDGE).
The drivers' clk_u-to-clk_g delay (a NAND2 and an inverter into the eight units' clocks) is longer
than that at the slow corners: 158 ps at slow_cold and 161 ps at slow_hot in the driver bench with
its 150 fF load (107 ps at tt, 82 ps at fast_hot; `signoff sim signoff/monwin.toml driver --corner C`,
2026-12-23 18:15-19:00), and 195-210 ps in the macro. There every enabled group's own strobe counts
as an edge after the strobe, and en_margin_ns reads minus that delay at every strobe, whatever the
range finders do. Hand runs of the step bench's own decks and measurement (clean cells, all 16
phases, three segments side by side and then the fourth, with the corner header and cells as
`signoff sim` writes them; 2026-12-23 18:30-19:05) give en_margin_ns -0.210 ns at slow_cold and
-0.204 ns at slow_hot (the row's -0.21 and -0.20), with the own clk_g 195-210 ps after clk_u. With
the own strobe taken as the first clk_g rise after clk_u in a group enabled at clk_u (every en and
hi edge and every other clk_g rise still counted), the same waves give 1.01 ns at slow_cold and
1.24 ns at slow_hot.
Where the real time goes (slow_cold): in the macro's waves the last real edge is en4, 1.69 ns after
clk_rf (t_d 2.70 ns), in the period after a rising step that landed 2 ns before clk_rf, the input
still settling through the array's load (26.3 LSB at clk_rf): W_6 and W_5 set as intermediate
windows at +0.74 and +1.08 ns, and the driver took 0.61 ns from W_5 to en4. A reduced deck (the eight
range finders, glue, drivers, clock generator and bias; ideal taps, 16 pF on each input for the
array; the same steps) splits a like case, 1.67 ns in all: the preamp still showed the old side at
clk_rf (+26 mV, zero crossing 0.56 ns later), the StrongARM's output fell 0.36-0.46 ns after clk_rf,
the window latch's set (two 1 um PMOS in series onto win) took 0.5-0.57 ns more, and the driver
0.64-0.78 ns (its NOR3's 0.5 um NMOS into the 7 um of the NAND2).
Tried: the NOR3's NMOS at 1.5 um. In the reduced deck the last real edge went from 1.67 to 1.56 ns
at slow_cold but the real margin fell from 0.96 to 0.95 ns at slow_hot (the windows come 0.04-0.05
ns later under the added load), and en_margin_ns stayed -0.18 ns at both: not kept. No range-finder
or driver change is needed for the row; its fix is the bench's test for the own strobe. Two
consequences: the aperture bench strobes its unit with clk_u (clk_g tied to clk_u), so the gap it
reports lacks the drivers' 0.1-0.2 ns; and with about 1.0 ns of real margin at the slow corners,
t_d could come down by up to about 0.8 ns and keep 0.2 ns, which would ease the aperture gap and
narrow the window in which a step lands between clk_rf and clk_u (with t_d at 1.2-1.6 ns
step_between read 0 at tt and slow_cold, signoff/pending).

### CI's time and the benches that judge (RV-14, RV-15, RV-16), 2026-12-24

Runs are `signoff sim signoff/monwin.toml BENCH --corner C` on the cells of 4fce2a7 (old unit),
with other simulations on the machine.
- **Offset bench at the macro's step bound stopped** (sample 1 at slow_hot: 'Timestep too small at
  1.494 ns, trouble with node ibias', in the repeat check where all 63 units sit 0.3 mV above their
  trip points and regenerate together; reproducible; a 20 ps print step and 1 pF on ibias did not
  help). The bench runs at half the bound (50 ps): 2.0239 / 2.0845 mV as before (2.0231 / 2.0806 with
  `tran 20p`), 9.9 s a period against 18.8, 4.2 minutes a sample against 9.5; eight search steps
  resolve 125 uV. Cause not found (ibias carries the bias mirror's rppd and MIM: maybe the r3_cmc
  trouble of RV-16).
- **Sign-off lets no bench print another bench's figures**: a bench `combo` printing
  `ramp.missing_codes = 0` was ignored ('there is no [[bench]] named ramp yet'), and so was a bench
  `ramp` printing `staircase.wrong_codes` (scratch configurations). The locked rows name their
  figures ramp.*, staircase.*, trim.*, so ramp, staircase and trim each run the production search
  themselves (no cache in build/), the trim bench once in all: at tt before, search and after in one
  procedure run, at the other corners the search and the errors at the corner (no "before", which no
  row needs). The search now runs three times at tt and twice at each other corner (pending:
  trim_search_shared).
- **clk_u's delay drifts through a macro run**: clk to clk_u at tt 3.11 ns at the start, 2.88 at
  period 8, 2.68 at period 20, 2.62 at period 45 (clk_rf steady at 0.131 ns), so the first conversions
  see a t_d about 0.4 ns longer than the settled one, and macro.APERTURE (2.75 ns) matches neither.
  Probable cause the bias start (vbnc, a 1.35 pF MIM fed by a small current); not checked (pending:
  clk_u_drift). Bench fixes: the staircase's levels change 1.5 ns after the nominal strobe (checked
  against each segment's own clk_u: at least 1.10 ns after it at slow_cold), and the step bench takes
  clk_u's delay from the end of a first 22-period segment, placing its steps from that.
- **The step bench (RV-15)**: the own strobe is the first clk_g rise after clk_u in a group enabled at
  clk_u: en_margin 1.524 ns at tt (was 1.64 with the old test). Steps every 50 ps within 0.6 ns of
  the measured clk_u beside the 16 phases: at tt 44 steps from -0.78 to +0.76 ns about clk_u (largest
  gap 52.7 ps), 212 periods, 44.3 CPU minutes (+53 % on the old bench). With the old unit it found
  16 codes outside 1..62 (the old bench: 2), all from steps that land -0.33 to +0.05 ns around clk_u.
  Failures on the way: steps placed from a short pre-run landed -0.26 to +1.02 ns from the real
  strobes (the drift); a phase going back left one conversion between two steps (a period more
  there); the segments ended before the last step's second conversion.
- **The aperture bench strobes its unit through a cc_driver's clk_g** (with seven more units on the
  driver): gap 1.747 ns at tt, 1.924 at slow_cold, 1.923 at slow_hot, 1.558 at fast_hot (1.645 at tt
  with the old clk_u strobe); clk_u to clk_g 92 / 138 / 140 / 68 ps.
- **Tone in one segment of 64 conversions** (69 periods): ran through at tt (SNDR 35.86 dB, h3
  -47.5 dBc; 34.40 dB from four segments before) and at slow_hot (35.68 dB), 19-21 minutes a run.
- **Schedule**: sign-off runs benches in the order of the first row that names them (the locked
  file's rows first), then corners, then samples; `-j` fills its slots in that order. A
  processor-sharing model of 8 cores with each bench's measured periods and CPU a period gives 102
  minutes and 599 CPU minutes for the old arrangement (measured: 99.6 and 574 for e6caa08), and 85
  minutes at `-j 6` with four segments a bench for this one (641 CPU minutes: step 193, staircase
  101, trim 71, ramp 65, tone 47, modes 39, overrange 22, offset 17, the rest about 85); `make test`
  runs six benches at once.

## What each bench runs

The benches open with one line; what they run is here (as of 2026-12-24).

**Macro benches (benches/macro.py).** Used by the command benches ramp, staircase, step, trim, tone,
power, modes and overrange. Each writes its decks into $SIGNOFF_DIR, loads the macro through the
loader of procedure/ngspice_backend.tcl (the one the trim procedure uses), holds the bias lines at the
mirror's own working point while the operating point is found (bias_start.inc), and runs up to
MONWIN_SEGMENTS (2 under `make test`) segments side by side, each with its own warm-up (DR-11); the
ramp, staircase and tone decks end at the last read conversion's dout. Every figure comes
from saved node voltages: codes from dout, sampling instants from clk_u, enables and force levels
from the drivers' outputs, window edges from the range finders' outputs. clk rises at 1 ns + 8 ns n;
conversion n samples at the n-th rise of clk_u, the encoder registers it at the next rise of clk_rf,
and dout is read 3 ns later; conversions 0..2 of each segment are discarded. A bench that needs the
production words runs procedure/trim.tcl's search itself, in its own folder.

**Ramp (tt).** The production trim, then a 256-cycle full-scale ramp, four samples a code: sample n
sees Vin = (n + 0.5)/4 - 32 LSB at its nominal sampling instant, 1/8 LSB off the nearest ideal
transitions; four segments of 64 samples, each after three warm-up conversions on the same ramp;
DNL of codes 1..62 is their count over four, less one.

**Staircase (every corner).** Trim held, then the 64 mid-code DC levels (c - 31.5) LSB, one a
period, each changing 1.5 ns after the previous nominal strobe (checked against the segment's own
clk_u: the bench fails if a change lands before it); two segments of 32 levels. The enabled span is
read from the drivers' enables at the unit-latch instant. STAIRCASE_PERIOD_NS sets the period (the
stretch row's 150 MS/s run).

**Step (every corner).** Full-scale steps between the middles of codes 1 and 62 through 50 ohm with
100 ps edges, rising and falling, at 16 phases of the clock and every 50 ps within 0.6 ns of clk_u,
whose delay is measured at the end of a first 22-period segment; the other phases and the near
steps (to about +-0.65 ns) in three more. Judged on the circuit's own nodes:
outside_codes (conversions after a step outside the two levels' codes 1 and 62), late_errors
(conversions after the first one whose strobe follows the step's 50 % point, more than 1 LSB from the
new code), deselected_decisions (invariant 1), window_changes (invariant 2), tap_kick_lsb (largest
move at the strobe of (a28 - b36) and (a36 - b28) from their median), input_kick_lsb (largest
|(vinp - vinn) - source| at a strobe more than one period after the last step), en_margin_ns (least
signed time from the last edge of a group's en or hi, or a clk_g rise other than the group's own
strobe, the first clk_g rise after clk_u in a group enabled at clk_u), td_ns.

**Trim (every corner).** The production procedure once: at tt the errors before trim (words 3 and
3), the search and the errors after it; at the other corners the search at 1.2 V and 27 C of the
corner's process and the end errors at the corner's own supply and temperature with the words held
(rows trim_offset, trim_gain).

**Tone (tt, slow_hot; RV-3, RV-16).** 64 conversions of a coherent tone of 5 cycles in 64 samples
(9.766 MHz), amplitude full scale less half an LSB, words 3 and 3, in one segment of 64 conversions
after three warm-up ones. From the 64-point FFT of code - 31.5: sndr_db, h2_dbc, h3_dbc and
sndr_ideal_db (an ideal 6-bit quantiser on the same sampling instants).

**Power (tt).** Three runs side by side after three warm-up conversions: mid-scale DC (middle of
code 32, +6.25 mV) in normal mode over 4 periods, the same with allon high, and a coherent full-scale
tone (2 cycles in 25 samples) over 25 periods. Power counts the supply, reference and bias pins; the
input pins deliver only gate charge. The encoder runs in d_cosim and draws nothing here (about 0.1
mA at gate level, pending: encoder_power).

**Offset (1.08 V slow corners, fixed-seed mismatch samples).** The ladder and 63 units, each unit
with its own ideal input pair at T_k + x_k so that every unit is searched at once; ideal clocks, all
groups selected, bias from the bias mirror. One ngspice session: for eight steps x_k is halved toward
the unit's trip point by alterparam (successive approximation, 125 uV resolution), each step a
three-period run from reset whose third decision is read, at half the macro benches' step bound. The
mismatch draw is kept across alterparam and reset: two more runs put each unit 0.3 mV above and
below its trip point, and repeat_changes counts decisions that differ from it. Prints sigma_mv (the
row), mean_mv and the largest |offset|.

**Unit (one cmp_unit).** 8 ns periods; clk_u rises 1.5 ns into a period, high 4 ns; clk_g is clk_u
+ 30 ps in selected periods and low in deselected ones; en and hi move 0.6 ns into a period.
Comparator 63 (pair A at 0.95 V, pair B at 0.55 V common mode, the least headroom); Vin = T + 1/8
LSB in even periods and T - 1/8 LSB in odd ones, hi = 1 in odd periods, so a preloaded hi is always
the wrong answer. Periods 0-2 warm-up; 3-6 selected (decision time, wrong decisions, current,
energy); 7-10 deselected (out must be hi); 11-13 selected again (en rises 0.9 ns before the strobe).
An AC run at t = 0 with vinp and vinn in antiphase gives the preamp gain and pole, the second-stage
gain and the input capacitance (with its Miller part). The energy is period 4's, whose preload is
the wrong answer.

**Unit shares (one cmp_unit, DR-6).** The unit bench's circuit and AC run; each device's mismatch
sigma from the kit's cards (A_VT 3.9 mV um NMOS, 2.2 mV um PMOS, current factor and rppd terms) with
its own size, referred to Vin through the pairs' transconductance and the stage gains; printed as
each stage's share of the input-referred variance and the estimated sigma. The devices are found in
the simulated netlist by their nets, so it runs on the schematic or an extraction alike.

**Kick (block, DR-10, RV-2, RV-12).** The ladder and 63 units with the bias mirror; ideal clocks,
enables and force levels as the windows of the old and new level would set them (tt timing: clk_u
2.65 ns after clk); full-scale steps 0.35, 0.85 and 0.12 ns before and 0.15 ns after clk_u, rising
and falling, three periods each. Prints tap_kick_lsb and input_kick_lsb as the step bench defines
them, end_kick_lsb for T_1, T_2, T_62, T_63, and end_errors (strobes at which unit 1 reads 0 or unit
63 reads 1, row kick_end_errors).

**Aperture.** clkgen, a cc_driver with eight units (one judged, seven loading clk_g, en and hi), one
range finder: t_d from clk_rf to the group's clk_g, the range finder's and the unit's preamp delays on
the same input step; gap = t_d + RF delay - unit delay (row aperture_gap); t_dg_ps is clk_u to clk_g.

**Start-up (bias mirror, row bias_startup; every corner at both supply ends and both temperature
ends).** The bias mirror with its lines' gate and wiring loads in monwin. The pin's 20 uA rises with
the supply from a source that needs 0.1 V of headroom below vdd. The working operating point is a DC
run of its own with a node guess. Two transients, with no initial condition and no node guess: supply
and pin current from 0 over 10 ns and over 10 us, then 20 us held. line_error_mv is the largest
distance of vbn, vbnc and vbf from the working point at the end, the worse ramp. t_up_* is the time
from the ramp's end until the lines stay within 5 mV of it.

**Macro start-up (by hand: `signoff sim signoff/monwin.toml macro_startup --corner C`).** The
whole macro, 1 us from a 10 ns ramp of every pin source, clock running, the middle of code 32; it
prints the first clk_u rise and the time until dout has shown three right codes in a row. It is not
part of `make test` (22 CPU minutes a corner).

## The third-cut unit in the whole macro (clean-clone CI run of commit b5d7e38, 2026-12-24 03:27-04:59)

With the new unit on the schematic (pairs 40u/1u, 15 fF neutralisation, RV-12, RV-13) and the range
finders' 0.75u clock tails (RV-16): step_between 0 at every corner (2 before; 16 with the old unit
and the phases near clk_u), unit_offset_sigma 1.40 / 1.51 mV at slow_cold and 1.55 / 1.75 mV at
slow_hot (2.08 before), enable_margin 0.90 ns at slow_cold (the bench's own-strobe test mended),
tone_sndr met at tt and slow_hot in one 69-period segment each, ramp with no missing code, the
staircase right at every corner, faults 3 of 3 caught. Two rows that the old unit met now miss:
- **current_ratio 0.761 (limit 0.75; 0.578 before).** 4.70 mA normal against 6.18 mA all-on at tt.
  Cause: the new unit keeps more current on whether selected or not (20 uA preamp tails a pair
  against 15; a deselected unit 47.8 uA against 36.2 in the unit bench), so normal mode saves less.
  The unit bench's estimate (about 0.66) counted the units alone. Not mended yet (pending).
- **aperture_gap 2.23 / 2.35 ns at the slow corners (limit 2.0; 1.92 with the old unit on the same
  bench).** The gap's unit-delay term changes with the new preamp on the bench's input step; not
  analysed yet. The step bench's real enable margin (0.90 / 1.07 ns at the slow corners) leaves room
  for about 0.5 ns less t_d (pending).
The whole `.ci/run` took 92.1 minutes on 8 cores with nothing else running (target 90): six benches
at once with four segments each kept the machine loaded until the tone's single segment and the
faults check at the end.

### current_ratio and aperture_gap mended (2026-12-24, after the CI run of b5d7e38)

**current_ratio 0.761: the second stage switched too little current.** Normal mode (four groups, 32
units, enabled at mid-scale) drew 4.70 mA against 6.18 mA all-on: each unit that a window enables
adds about 48 uA, while 3.2 mA stays on whatever the input (preamps 40 uA a unit, floors, range
finders, bias). The ratio falls only if the switched part grows or the fixed part shrinks. The
preamp current is held by its gain (3.14 at slow_hot and fast_hot against 3) and the offset row, so
the switched tail went up: MT2S 6 to 8 units (45 uA selected with the floor, the architecture plans
60). Attempts, each the unit bench at four corners (`signoff sim signoff/monwin.toml unit --corner C`,
2026-12-24 06:52-07:20 UTC):
- MT2S 8 units with the loads kept at 46u: 0.54 V of drop took M21/M22 out of saturation at
  fast_hot (second gain 1.97) and slowed the StrongARM on the lower o2 at the slow corners (decision
  1.82 ns at slow_cold). Loads 36u, 40u, 43u: fast_hot's gain 3.91, 3.68, 2.98 (limit 4), since at
  22.5 uA the 8u/0.4u pair runs in strong inversion and loses saturation as the drop grows.
- The pair at the same inversion level for the larger current: 9u/0.3u (3.92 at fast_hot), 10u/0.35u
  (3.98), 11u/0.3u and 12u/0.3u (4.03 at fast_hot, but preamp pole 2.0 ns or more at slow_cold: the
  wider pair's gate and Miller capacitance load p1); MT2S 9 units with 10u/0.3u: 3.95.
- Kept: MT2S 8 units, M21/M22 10u/0.3u, loads 37u: decision 0.37/0.78/0.75/0.25 ns, pole
  1.74/1.92/1.77/1.57 ns, second gain 5.02/5.93/4.61/4.01, energy 65/48/50/94 fJ at tt/slow_cold/
  slow_hot/fast_hot, no wrong or forced period. The power bench (`signoff sim signoff/monwin.toml
  power --corner tt`, 07:01-07:09): i_ratio 0.648, 4.94 mA normal against 7.62 mA all-on, power
  6.57 mW (the tone case; limit 7.0; 6.04 before).
The trade: the second stage's gain at fast_hot against the preamp pole at slow_cold, both within
0.02 and 0.08 of their limits; the offset estimate (unit_shares bench, 07:12) 1.58 / 1.50 / 1.71 mV
at tt / slow_cold / slow_hot, against the design target of 1.7 mV (DR-6) and the row's 2.0.

**aperture_gap 2.2-2.35 ns at the slow corners: t_d was longer than the enables need.** With the
shorter-channel pairs the unit's preamp answers the bench's step sooner, so the gap (t_d plus the
range finder's preamp delay less the unit's) grew by 0.3-0.4 ns; the step bench measured 0.90 ns of
enable margin at slow_cold, so t_d had room. Fix: the clock generator's starving capacitors NC4 and
NC5 from 2.2u to 1.75u fingers (both, so clk_u keeps its duty): t_d 1.87 / 2.19 / 2.20 / 2.03 ns and
gap 1.68 / 1.79 / 1.90 / 1.56 ns at tt / slow_cold / slow_hot / fast_hot (`signoff sim
signoff/monwin.toml aperture --corner C`, 07:29); 1.5u fingers gave t_d 1.63-1.96 ns and gap
1.33-1.65 ns, but would leave about 0.2 ns of enable margin at slow_cold.
The step bench on both changes at slow_cold (`signoff sim signoff/monwin.toml step --corner
slow_cold`, 2026-12-24 07:13-07:30 UTC, the circuit of commit aaed05d): enable margin 0.576 ns
(limit 0.2; 0.90 before), step_between and step_settled 0, no deselected decision, no window change,
t_d 2.25 ns in the macro; tap_kick 7.27 LSB (6.76 before: the larger second-stage current swings the
tails harder) and input_kick 0.49 LSB, both still missed.

### The clean-clone CI run of commit fcab92c (2026-12-24 10:46-12:11 UTC, 85.1 minutes on 8 cores)

Macro sign-off FAIL, the drawn core's OPEN; faults 3 of 3 caught. Two new failures, neither analysed
yet: **power 7.12 mW at tt** (limit 7.0): the mid-scale DC case drew 5.61 mA in normal mode against
4.94 mA in the power bench on the same unit before the clock generator's capacitors went from 2.2u to
1.75u fingers (the all-on and tone cases unchanged), so the shorter t_d is the likely cause; and **the
ramp bench at tt stopped** ('Timestep too small' at 411.5 ns in its second segment) after its decks
were shortened to end at the last read conversion. current_ratio 0.736 and aperture_gap met; tap_kick
4.71-7.26 LSB and input_kick 0.22-0.49 LSB still missed.

### Power, the bias lines and the ramp's stop (2026-12-24, 15:33-17:00 UTC, after the CI run of fcab92c)

**The power bench measured the bias lines' start, not the macro's steady state.** The CI run's 5.61 mA
(mid-scale DC, tt) against 4.94 mA before the clock generator change (commit aaed05d) repeated in two
copies run together, one with the older clkgen.sch (`signoff sim signoff/monwin.toml power --corner tt`,
15:35-15:45: 5.608 and 4.940 mA; all-on 7.619 and 7.624 mA). The whole period's current was higher,
not one edge (0.6 mA at every phase), the enables were the same (groups 2-5, 32 units), and the
operating points at t = 0 were the same. `.save all` runs of 50 ns of that deck (15:49-15:51) showed
vbn at 0.366 V at t = 0 moving within the first strobe to 0.354 V with the old clock generator and to
0.375 V with the new one, then creeping back by a few tenths of a mV a period; every tail follows vbn
(11 mV is about 10 % of its current), as does t_d. Causes:
- At the operating point the window latches sit reset, so no window is set and every group is on
  (fail-safe). The first strobe turns four groups off: 32 x 8 second-stage tail devices go from
  saturation to zero drain voltage, and their gate charge moves onto vbn. The allon flop likewise
  starts at any level.
- vbn carries about 30 pF of tail gates and was held by the pin's diode alone (4 units at 20 uA): a
  time constant near 100 ns, so the kick decayed over some 40 periods. This was also the drift of
  clk_u through a macro run (open item clk_u_drift: clk to clk_u 3.11 ns at the start, 2.62 ns by
  period 45).
- 40-period runs of the DC and all-on decks (16:10-16:29): with the old bias, 5.34 and 6.84 mA at
  period 39 and still moving. The ratio there is 0.78, not the 0.65-0.74 of the bench's first
  periods. The earlier current_ratio figures (0.648 at 07:01, 0.736 in the CI run of fcab92c) were
  start-up figures.

Fixes:
- bias_mirror: vbn and vbf each get a diode of their own, fed from the pin's mirror through a
  cascoded PMOS mirror. vbn's diode is 8 units at 40 uA, twice the pin diode's gm, and no longer
  ties the pin's node to the kicked line. vbf's diode is 4 units at 20 uA, four times the old 5 uA.
  In all 100 uA, the architecture's budget of 0.1 mA.
- The benches: the macro benches start the eight window latches and the allon flop in the state of
  the first input (`.ic`, benches/macro.py `start_state`; a `.nodeset` was not kept by the
  operating point).

Bias bench, unit tail source (`signoff sim signoff/monwin.toml bias --corner C`, 16:26): 4.88 / 4.94 /
4.76 / 5.05 uA at tt / slow_cold / slow_hot / fast_hot, against 4.84 / 4.95 / 4.72 / 4.83 before.
Without the PMOS cascodes, fast_hot was 5.19 uA: P10's drain sits 0.3-0.5 V lower than its diode's.
A first vbpc device of W/L 1/6 left vbpc at 0.12 V (no cascode at all); it is now W/L 1/2. The
fast_hot excess of 4 % that is left comes from the copies' cascodes: N7 and its kind are saturated,
while N3 above the pin diode runs at 0.05 V.

Power bench on both fixes (`signoff sim signoff/monwin.toml power --corner tt`, 16:48-16:56):
- DC case flat from the first period at 5.445 mA; all-on 6.94 mA. t_d is 2.16 ns in every period
  (no drift).
- **power 6.93 mW** (limit 7.0). The bias's extra 70 uA is 0.08 mW of it; the old bias's steady
  state was about 6.85 mW.
- **current_ratio 0.784** (limit 0.75): missed, and now at its real figure.

Why the ratio misses: a unit that a window enables adds 48 uA, while about 3.9 mA stays on whatever
the input (63 preamps of 40 uA, 2.5 mA; floors 0.3 mA; range finders 0.4 mA; clocks, drivers, bias
and latches). For 0.75 at 48 uA a switched unit, the fixed part must come under 2.9 mA. Raising the
switched current instead (64 uA a unit) would put the DC case at 7.5 mW. The architecture's budget
had 20 uA a preamp and 60 uA switched; the preamp now has two 20 uA pairs (RV-12, RV-13). So the
split must move inside the unit, for example part of a deselected unit's preamp current switched
(pending current_ratio).

**The ramp's stop at tt was the pin's node.** Segment 1 of the CI run's ramp, rerun alone from the CI
clone (15:33-15:47), stopped at the same 411.548 ns. There unit 28, at the input, resolves late from
a 1 mV overdrive while a window change kicks vbn. Reruns of that deck from 405 ns (15:50-16:05):
- without the encoder: the same stop, now with ngspice's "trouble with node ibias";
- trap integration: a stop at 403.4 ns;
- reltol 1e-4: no stop (not kept: it hides the node, tool notes).
The pin's node was held only by R1 (5 kohm) to vbn, with the 18 x 18 um MIM C4, whose kit model
has 55 mohm in series, a femtosecond pole. So every kick on vbn moved it. With the new bias the pin
feeds vbr, which no switched tail touches, and C4 is gone. The whole ramp bench at tt on the new
bias (`signoff sim signoff/monwin.toml ramp --corner tt`, MONWIN_SEGMENTS=4, 16:31-16:57; decks with
a `.nodeset` of the windows, not the `.ic` kept later) ran through: words 3 and 3, no missing code,
DNL +-0.25 LSB. Not rerun: the other corners and benches, which the next CI run covers.

### The drawn unit in every bench (2026-12-24, 15:40-17:12 UTC)

**The merged netlist was slower than Magic's own because it lost `pre_layout=0`.** Magic's ext2spice
writes no `pre_layout`; sign-off adds `pre_layout=0` to its own flat netlist, and the first merge
(branch integ) did not. With the kit's default of 1, every transistor gets the schematic's allowance
(overlap `lov` 9 nm longer, `dlq` 20-30 nm) on top of the drawn layout. Writing the fingers as `ng`
instead of `m` took away most of the kit's outer fringe (`cfrw` is divided by ng), which hid the first
fault in the pole but not in the decision. Unit bench runs on swapped cells files, slow_cold
(15:40-16:05):

| netlist | pole ns | input fF | decision ns | energy fJ | wrong at fast_hot |
|---|---|---|---|---|---|
| `m`, `pre_layout=0` (kept) | 2.2135 | 241.95 | 0.9487 | 110.0 | 0 |
| `ng`, default (integ) | 2.1790 | 237.47 | 1.0466 | 118.0 | 2 |
| `ng`, `pre_layout=0` | 1.8366 | 206.80 | 0.906 | 107.3 | 0 |
| `m`, default | 2.5549 | 272.34 | 1.097 | 121.0 | 2 |

Fix: layout/merge.py writes each device's fingers as one instance with `m` and one finger's geometry,
junctions the fingers' mean, `pre_layout=0`, and drops only devices with every terminal on one net.
- The unit bench on it and on Magic's own netlist, at four corners (15:45-15:49): every figure the
  same. unit_recovery at slow_cold and slow_hot (15:49-15:50): 0 errors both ways, margins 19.6 and
  14.3 mV.
- Cost: `signoff sim signoff/monwin.toml overrange --corner tt` with and without the entry, started
  together (three pairs, 15:52-16:22): 51.1 against 49.0 CPU seconds a period summed, 1.04 times.
- Open: which fringe is physical. One instance with `ng`, like the schematic's `ng=8` pairs, gets
  1/ng of the kit's outer fringe; each drawn finger gets all of it. At slow_cold that is 0.38 ns of
  pole and 35 fF of input. The netlist keeps Magic's per-finger view, the dearer one.

**The pole on the extraction: Miller neutralisation of the second stage.** p1's own wiring (p1p
13.2, p1n 13.9 fF) was 0.254 ns of the 0.293 ns that the extraction added at slow_cold, about 0.019
ns a fF. The second stage's gate and Miller capacitance is the largest share of p1's roughly 116 fF
(about 49 fF, estimated). Fix: MNA (gate p1p, source and drain on o2p) and MNB, 5u/0.3u, ng=2, drawn
as the second stage's end fingers in place of its dummies. Their overlap equals M21's drain overlap,
so p1 sees about 2 Cgd instead of (1+A2) Cgd. A 2.5u pair gave 0.23 ns on the schematic, 5u 0.47 ns.
They carry no current and add nothing to the offset (unit_shares, 16:40: 1.574 / 1.489 / 1.724 /
1.710 mV on the extraction).

**Energy on the extraction, by branch** (fast_hot, the deck with the neutralisers): the StrongARM's
reset PMOS MR1-4 70 fJ (45 for the whole latch at reset on the schematic), the output latch's PMOS
(MWP, MWN, PA, PB) 43 fJ, the StrongARM's cross-coupled PMOS 27 fJ. The clock pins' charge is 42.6 fJ
against 15.3 (clk_g 12.9 fF and clk_u 8.7 fF of wiring). Deleting one net group's C lines at a time
(base 191.9 fJ): ap/an -50, x1/x2 -67, out/qb -53, clocks -43, hi -39. These add up to more than
C V^2, because slower latch nodes stretch the output latch's write fight. Measures tried, each with
its cost:
- hi's TopMetal2 line moved from beside vdd's line to above clk_g: -10 fJ at slow_hot, -30 at
  fast_hot. x1 then weighed 0.64 fF less than x2 and the decision rose to 1.044 ns at slow_hot;
  x1 and x2 side by side gave 0.995 ns.
- Rejected for their cost:
  - NA 0.3u: +10 fJ.
  - MR3/MR4 dropped: -25 fJ at fast_hot, but 2 forced periods at slow_hot.
  - ML1/ML2 at 2u: -3.5 fJ, +0.12 ns.
  - clk_g spaced from ap/an: -3 fJ, decision 1.011 ns.
- The unit bench's quiet window (39.6-41.4 ns) held hi's edge at 40.6 ns; both windows now end at
  40.5 ns. That moved the energy by under 1 fJ (17:10-17:12), so the edge was not the excess.
Unit bench on the merged extraction at tt / slow_cold / slow_hot / fast_hot (`signoff sim
signoff/monwin.toml unit --corner tt,slow_cold,slow_hot,fast_hot`, 17:10-17:12):
- met: decision 0.521 / 0.914 / 0.997 / 0.363 ns, pole 1.703 / 1.820 / 1.726 / 1.593 ns, preamp
  gain 3.78 / 4.37 / 3.07 / 3.20, second gain 5.02 / 5.91 / 4.61 / 4.08, forced and wrong 0;
- missed: energy 132.1 / 102.7 / 106.2 / 175.3 fJ (pending unit_latch_energy). It needs a leaner
  output latch and less clock load.
Thin margins: the decision at slow_hot (3 ps) and the preamp gain at slow_hot (3.07).

Other rows on the extraction:
- Wiring (fF): p1p 14.16, p1n 14.87 (2.71 between them); o2p 19.84, o2n 20.11; ap 7.52, an 7.35,
  x1 6.51, x2 6.77, out 5.73, qb 5.56.
- unit_recovery met (margins 23.0 / 14.5 mV).
- Feedthrough 0.450 / 0.369 LSB at the slow corners (`signoff sim signoff/cmp_array.toml
  feedthrough`, 16:40-16:47).
- `signoff run signoff/cmp_array.toml --only drc,lvs,pex,faults` passes (16:51), and the DR-2 fault
  by hand gives unit_forced 4 at fast_hot.

**Power on the drawn unit.** `signoff sim signoff/monwin.toml power --corner tt` on a clean clone of
commit 0370d1c (every bench on the merged extraction, 17:15-17:24): mid-scale DC 5.641 mA, all-on
7.235 mA, power 7.17 mW (limit 7.0), current_ratio 0.780 (limit 0.75). On the schematic unit the same
bench gave 6.93 mW. The drawn latch's extra energy, about 70 fJ a decision at tt, is 0.24 mW for 32
selected units at 125 MS/s. Both rows wait on the leaner latch and the unit's current split
(pending power, current_ratio, unit_latch_energy).

### The clean-clone CI run of commit 75da088 (2026-12-24 17:27-19:16 UTC, 108.7 minutes on 8 cores)

This is the first sign-off run with every bench on the drawn unit (its merged extraction) and with
the new bias lines. The macro ended SIGNOFF FAIL only through its pending list; the drawn core ended
OPEN; faults 3 of 3 caught.
- Met at every corner they name:
  - ramp (no missing code, DNL 0.25 LSB); it ran through where the CI run of fcab92c stopped;
  - the staircase, span, step_between, step_settled, both invariants, the three trim rows;
  - aperture_gap 1.83 ns at worst, enable_margin 0.563 ns at slow_cold, tone_sndr 35.9 / 37.3 dB;
  - every unit row but energy.
- Missed as listed:
  - power 7.17 mW and current_ratio 0.780 (tt);
  - unit_latch_energy 102.7-175.3 fJ;
  - tap_kick 4.17-5.79 LSB (6.76 at slow_cold before), input_kick 0.27-0.56 LSB;
  - rf_current 52.7 uA at fast_hot.
- Not in the list, so FAIL: **unit_offset_sigma and offset_one_draw had no value at slow_cold,
  sample 2.** The offset bench on the drawn unit stopped there at a search step with 'Transient op
  failed, timestep too small' after 13.9 minutes. Its three other samples met (1.455 mV at
  slow_cold; 1.649 and 1.643 mV at slow_hot; no repeat change). With the schematic unit every sample
  had run. Not analysed: the merged extraction's ten nets on capacitors alone (dummy strips, held by
  1e15 ohm, as sign-off holds them) are one suspect. The pending list was corrected after the run.
- Time: the macro benches ran at 15.7-17.3 CPU seconds a period against 12.5 in the CI run of
  fcab92c. The step bench took 58-68 minutes a corner, the ramp 65.7 and the offset samples 21.5-23.8.
  The tone bench's two runs started last (18:39), since the order of its first row puts them there.
  The next schedule should start the tone's long single segments first.

### The clean-clone CI run of commit 8421032 (2026-12-25 09:22-11:02 UTC, 99.8 minutes on 8 cores)

The first run with bias_mirror's start-up branch, the row bias_startup and the bias lines held at their
working point while each macro deck's operating point is found. Both sign-offs ended SIGNOFF OPEN; faults
3 of 3 caught and the drawn core's 1 of 1.
- bias_startup met: 0.33 mV at worst (slow process, -20 C, 1.08 V; limit 5).
- The operating points of all 45 segment decks of the macro benches came by gmin stepping (their run
  logs); none fell to source stepping or to ngspice's transient fallback. The trim sessions keep no log.
- unit_offset_sigma met in every sample: 1.477 / 1.244 mV at slow_cold, 1.799 / 1.471 mV at slow_hot;
  offset_one_draw 0. Both rows are off the pending list.
- power 7.167 mW and current_ratio 0.7796, against 7.1665 mW and 0.77962 in the CI run of 75da088: the
  start-up branch's 0.15-0.5 uA. tap_kick, input_kick, rf_current, unit_latch_energy and the drawn core's
  feedthrough row gave the same figures as that run.
- Time: 99.8 minutes against 108.7; the step bench took 56.5-61.6 minutes a corner and the ramp 62.

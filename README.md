# Monwin

Monwin is a 6-bit, 125 MS/s flash ADC hard macro on IHP SG13G2 (sg13_lv devices, 1.08-1.32 V,
-20..85 C) for line-scan and time-of-flight imaging chips. It uses selective current supply: eight
latched range finders with half-overlapping 16-code windows find the input's region each period,
and current-control drivers give full second-stage current only to the three or four groups of
eight unit comparators around it; the others idle at a floor current and are forced to the level
their window sets. The ends of the reference ladder trim in steps of 0.1 LSB, set by a production
procedure in Tcl (`procedure/trim.tcl`). The reference pins carry the ladder's current, refp sourcing
it and refn sinking it, 0.994 mA at tt and 0.903 to 1.090 mA over the four corners (the ladder bench's
iref_ma, words 3 and 3, in the clean-clone CI run of commit 8421032), so both pins must hold 0.95 and
0.55 V under that load; every bench of the project drives them from ideal sources.

```
 vinp,vinn --50R--+------------------------------+-----------------+
                  |                              |                 |
 refp,refn --[ladder: strings A, B; tops trimmed]+ a_k, b_(64-k)   | edges e = 4,12..60
 trim_lo,trim_hi -^                              v                 v
                              [cmp_array: 63 x cmp_unit]     [8 x rf_window] <- clk_rf
                                ^ en_g, hi_g, clk_g, clk_u          | win[7:0], held a period
                                |                                   v
 clk --[clkgen]-- clk_rf, clk_u +--------------------------- [8 x cc_driver] <- allon (sampled)
 ibias --[bias_mirror]-- vbn, vbnc, vbf to every block
                                | therm[62:0], changed only at clk_u
                                v
                         [encoder.sv: majority, ones-count, register] -- dout[5:0]
```

## Results

<!-- results:begin (written by tools/results.py from a sign-off run; do not edit by hand) -->
Run: the clean-clone CI run (`.ci/run` with an empty HOME and CI=true on a clean clone of commit 8421032, `make test`: every locked row at every corner it names on the drawn unit's merged extraction, the three planted faults of the macro (caught) and, beside it, the drawn core's `signoff run signoff/cmp_array.toml`, which ended SIGNOFF OPEN with DRC, LVS and extraction passed and its layout fault caught) of 2026-12-25, 09:22 to 11:02 UTC: 99.8 minutes on 8 cores with nothing else running (target 90 not met, signoff/pending ci_minutes). Sign-off printed SIGNOFF OPEN for both: every failed item stands on the pending list. Verdict: OPEN. Rows as sign-off printed them (spec/table.md);
'on the schematic' means the drawn core is not in yet (signoff/pending).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| codes 0..63 that never appear on a 256-cycle full-scale ramp (samples 1/8 LSB off the ideal transitions), trim set by the production procedure | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| largest \|DNL\| of codes 1..62 on the same ramp, against the ideal 1 LSB (four samples) | at most 0.5 | 0.25 | LSB | tt | 0.25 | 0.25 | met on the schematic |
| of the 64 mid-code DC levels, (c - 31.5) LSB for c = 0..63, trim held, those that do not convert to their own code c | at most 0 | 0 | levels | tt | 0 | 0 | met on the schematic |
| least number of codes by which the comparators enabled at the unit-latch instant reach beyond the input code, either side, over the staircase levels; a side enabled to the end of the scale counts as 63 | at least 8 | 11 | codes | tt | 11 | 12 | met on the schematic |
| full-scale steps between the middles of codes 1 and 62 (so that codes 0 and 63 count as outside), through 50 ohm with 100 ps edges, rising and falling, at 16 phases of the clock and every 50 ps within 0.6 ns of the unit-latch strobe: codes outside the two settled codes | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| same steps: codes more than 1 LSB from the new settled code in any conversion after the first one whose sampling instant follows the step's 50 % point | at most 0 | 0 | codes | tt | 0 | 0 | met on the schematic |
| invariant 1: (conversion, comparator) pairs in which a deselected comparator's bit, as the encoder takes it, is not the level that its window forces | at most 0 | 0 | bits | tt | 0 | 0 | met on the schematic |
| invariant 2: window-decision edges other than the one decision that follows each range-finder strobe | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| untrimmed input-referred offset sigma over 63 unit comparators, each at its own ladder position, one fixed-seed mismatch draw a sample | at most 2 | 1.7993 | mV | slow_hot sample 1 | 1.2441 | 1.7993 | met on the schematic |
| offset error at the corner's supply and temperature, with the words found at 1.2 V and 27 C | at least -0.5, at most 0.5 | -0.0703 | LSB | slow_cold | -0.0703 | -0.0234 | met on the schematic |
| gain error at the corner's supply and temperature, with the words found at 1.2 V and 27 C | at least -0.5, at most 0.5 | 0.0937 | LSB | slow_cold | 0 | 0.0937 | met on the schematic |
| largest move of an end transition for one step of either trim word, over all 16 codes | at most 0.4 | 0.11048 | LSB | slow_hot | 0.099356 | 0.11048 | met on the schematic |
| macro power at 125 MS/s, normal mode: the larger of a mid-scale DC input (middle of code 32, +6.25 mV) and a full-scale tone near 10 MHz; supply, reference and bias pins together | at most 7 | 7.167 | mW | tt | 7.167 | 7.167 | missed on the schematic |
| supply current for the mid-scale DC input, normal mode over all-on mode | at most 0.75 | 0.77963 |  | tt | 0.77963 | 0.77963 | missed on the schematic |
| largest difference of vbn, vbnc and vbf from their working operating point (the DC solution with a node guess near it), 20 us after the end of a ramp in which the supply and the 20 uA bias current rise together from 0, over 10 ns and over 10 us, the worse of the two; the bias mirror with the lines' loads of the top level, no initial condition and no node guess in the transient | at most 5 | 0.3257 | mV | slow_cold temp=-20 vdd=1.08 | 0.0001708 | 0.3257 | met on the schematic |
| of 200 model instances with mismatch drawn from this corner's block benches: those with no missing code and \|DNL\| <= 0.75 LSB | at least 90 |  | % |  |  |  | not measured |
| model SNDR for a coherent full-scale tone near 10 MHz at 125 MS/s, with this corner's block figures | at least 34 |  | dB |  |  |  | not measured |
| largest distance between a code transition of the model and of the transistors on the typical ramp | at most 0.5 |  | LSB |  |  |  | not measured |
| staircase levels whose model code differs from the transistors' code | at most 0 |  | levels |  |  |  | not measured |
| the 64-level staircase, trim held, at 150 MS/s | at most 0 |  | levels |  |  |  | not measured (stretch) |
| model SNDR as in model_sndr | at least 35.5 |  | dB |  |  |  | not measured (stretch) |
| RV-4: largest time from a trim-word bit edge to both end transitions (T_1, T_63) staying within 0.05 LSB of their final value, over single-step, all-bit, 0->15 and 15->0 word changes of each word, every tap loaded with 300 fF; the trim back end reads a code 8.65 ns after a word change | at most 4 | 3.3323 | ns | slow_hot | 2.6462 | 3.3323 | met on the schematic |
| DR-9: t_d plus the range finder's preamp delay less the unit's, each delay measured on the same input step (aperture bench: clkgen, one unit, one range finder) | at most 2 | 1.8279 | ns | slow_hot | 1.4043 | 1.8279 | met on the schematic |
| RV-3: SNDR of a coherent full-scale tone (5 cycles in 64 samples, 9.77 MHz) on the transistor macro, words 3 and 3 | at least 34 | 35.917 | dB | slow_hot | 35.917 | 37.337 | met on the schematic |
| least time from an enable change to the unit-latch strobe during full-scale steps (t_d >= RF decision + enable settling + 0.2 ns) | at least 0.2 | 0.5621 | ns | slow_cold | 0.5621 | 1.1494 | met on the schematic |
| DR-10, RV-2: largest move at clk_u of the differential middle thresholds (a28 - b36), (a36 - b28) from their median, during full-scale steps | at most 0.1 | 5.7877 | LSB | slow_cold | 4.1645 | 5.7877 | missed on the schematic |
| RV-2: largest difference of v(vinp) - v(vinn) from the source at a unit strobe more than one period after the last step (the comparators' kick on the 50 ohm source); the tap kick's budget of DR-10 | at most 0.1 | 0.55751 | LSB | slow_cold | 0.26693 | 0.55751 | missed on the schematic |
| DR-4: allon toggled at 16 phases on DC levels; conversions more than 1 LSB from the level's code | at most 0 | 0 | conversions | tt | 0 | 0 | met on the schematic |
| DR-5: +-1.1 and +-1.5 FS levels and steps; conversions from the second after a change that are not 0 or 63 | at most 0 | 0 | conversions | tt | 0 | 0 | met on the schematic |
| DR-3: full-window jumps; window edges beyond one per strobe, on one range finder | at most 0 | 0 | edges | tt | 0 | 0 | met on the schematic |
| range finder: clk_rf to win final at 4 LSB overdrive | at most 0.6 | 0.5794 | ns | slow_hot | 0.26905 | 0.5794 | met on the schematic |
| range finder: strobe periods whose held win is not the ideal window (4 LSB overdrives and full-window jumps) | at most 0 | 0 | periods | tt | 0 | 0 | met on the schematic |
| DR-5: range finders with the lower edge (as W_0) or the upper edge (as W_7) removed by their pins; periods with a wrong win | at most 0 | 0 | periods | tt | 0 | 0 | met on the schematic |
| range finder: mean supply current with a strobe every period (architecture's budget, 50 uA a window) | at most 50 | 52.697 | uA | fast_hot | 45.388 | 52.697 | missed on the schematic |
| DR-7: clk_u to clk_g delay spread over the input states that enable a group | at most 10 | 0.64 | ps | slow_hot | 0.1 | 0.64 | met on the schematic |
| driver states whose en, hi or clk_g is wrong | at most 0 | 0 | states | tt | 0 | 0 | met on the schematic |
| clk_u to out final at 1/8 LSB overdrive | at most 1 | 0.9965 | ns | slow_hot | 0.3626 | 0.9965 | met |
| DR-8: input capacitance of one unit at vinp | at most 300 | 250.57 | fF | slow_hot | 230.06 | 250.57 | met |
| DR-9: preamp time constant | at most 2 | 1.8201 | ns | slow_cold | 1.5934 | 1.8201 | met |
| DR-6: preamp gain | at least 3 | 3.0706 |  | slow_hot | 3.0706 | 4.371 | met |
| DR-6: second-stage gain | at least 4 | 4.0794 |  | fast_hot | 4.0794 | 5.9106 | met |
| DR-6: one unit's offset sigma from the kit's mismatch coefficients and each stage's gain, the sum of the stages' shares (the bench prints each share); the limit of unit_offset_sigma | at most 2 | 1.7245 | mV | slow_hot | 1.4891 | 1.7245 | met |
| DR-2: periods in which a deselected unit's out is not its force level | at most 0 | 0 | periods | tt | 0 | 0 | met |
| second review, case 2: en and clk_g arriving -0.4..+1.1 ns around clk_u (a balanced range-finder edge); periods whose out, as the encoder takes it, is not the level on which the force level and the decision agree | at most 0 | 0 | periods | tt | 0 | 0 | met |
| second review, case 1: largest shift of a middle threshold (k = 16..48) with the input's slope, at the instant a full-scale 10 MHz tone crosses it; 0.55 LSB keeps the third harmonic near -47 dBc (about 0.5 dB of SNDR) | at most 0.55 | 0.44988 | LSB | slow_cold | 0.084535 | 0.44988 | met on the schematic |
| one draw a sample (RV-13): after the search, each unit 0.3 mV above and below its trip point found, from reset; decisions that differ from that trip point (a new mismatch draw at reset would flip about four in five) | at most 0 | 0 | decisions | slow_cold sample 1 | 0 | 0 | met on the schematic |
| RV-5: a selected unit after a full-scale jump, with 0.5 LSB of overdrive at the next strobe one period after the jump (comparator 63 rising, comparator 1 falling, three jumps each): periods whose out is not the right level before clk_u falls or at the next strobe | at most 0 | 0 | periods | tt | 0 | 0 | met |
| periods in which a selected unit decides wrongly at +-1/8 LSB | at most 0 | 0 | periods | tt | 0 | 0 | met |
| energy of a decision, StrongARM and output latch | at most 100 | 175.25 | fJ | fast_hot | 102.7 | 175.25 | missed |
| RV-12: kick bench (ladder and 63 units, full-scale steps through 50 ohm whose edges start 0.85, 0.35 and 0.12 ns before clk_u and 0.15 ns after it): strobes after the warm-up at which end unit 1 reads 0 or unit 63 reads 1 | at most 0 | 0 | strobes | tt | 0 | 0 | met on the schematic |
| a unit tail source set by vbn, within +-20 % of 5 uA over corners | at least 4, at most 6 | 4.7559 | uA | slow_hot | 4.7559 | 5.0496 | met on the schematic |
| the encoder's SystemVerilog bench: clean codes, single and multi-bit bubbles (DR-7), latency | at most 0 | 0 |  | tt | 0 | 0 | met |
| the encoder in ngspice through d_cosim: thermometer patterns whose code is wrong | at most 0 | 0 |  | tt | 0 | 0 | met |

Cost of the macro benches in the same run (DR-11): wall minutes of each bench run, its ngspice CPU
minutes, and CPU seconds per simulated 8 ns period over its segments (with other benches beside it).

| bench | corner | minutes | CPU minutes | CPU s a period | simulated periods |
|---|---|---|---|---|---|
| modes | fast_hot | 7.88 | 12.7 | 17.6 | 43.25 |
| modes | slow_cold | 7.75 | 10.9 | 15.2 | 43.25 |
| modes | slow_hot | 7.52 | 10.9 | 15.1 | 43.25 |
| modes | tt | 8.48 | 11.4 | 15.9 | 43.25 |
| offset | slow_cold_sample_1 | 21.3 | 14.2 | 33.9 | 25.12 |
| offset | slow_cold_sample_2 | 22.9 | 14.9 | 35.5 | 25.12 |
| offset | slow_hot_sample_1 | 18.3 | 12.4 | 29.7 | 25.12 |
| offset | slow_hot_sample_2 | 18.7 | 12.4 | 29.6 | 25.12 |
| overrange | fast_hot | 6.77 | 6.57 | 16 | 24.62 |
| overrange | slow_cold | 7.25 | 6.39 | 15.6 | 24.62 |
| overrange | slow_hot | 6.81 | 6.14 | 15 | 24.62 |
| overrange | tt | 8.15 | 6.61 | 16.1 | 24.62 |
| power | tt | 15 | 13.1 | 18.5 | 42.38 |
| ramp | tt | 62 | 72.8 | 14.6 | 299 |
| staircase | fast_hot | 27.6 | 27.1 | 16.3 | 99.75 |
| staircase | slow_cold | 26.3 | 25.7 | 15.5 | 99.75 |
| staircase | slow_hot | 25.9 | 25.3 | 15.2 | 99.75 |
| staircase | tt | 26.9 | 26.2 | 15.8 | 99.75 |
| step | fast_hot | 56.8 | 56.6 | 17.2 | 197.5 |
| step | slow_cold | 60.2 | 51.7 | 15.7 | 197.5 |
| step | slow_hot | 56.5 | 49.4 | 15 | 197.5 |
| step | tt | 61.6 | 52.6 | 16 | 197.5 |
| tone | slow_hot | 26.8 | 22.6 | 20 | 67.62 |
| tone | tt | 28.1 | 24 | 21.3 | 67.62 |
| trim | fast_hot | 17.2 | 19.5 | 16 | 73 |
| trim | slow_cold | 16.7 | 18.7 | 15.4 | 73 |
| trim | slow_hot | 16.6 | 18.2 | 14.9 | 73 |
| trim | tt | 18.6 | 23 | 14.9 | 92.5 |

CPU minutes of these benches together: 652.

<!-- results:end -->

CPU per simulated period of the whole macro against the first cut (RV-7): `python3
tools/speed_ratio.py 6853122 8`, run on this machine on 2026-12-23 from 17:11 to 17:14 UTC on a clean
clone of commit 7164361 (both netlists simulated at once, one thread each, beside other work on the
machine, the same 8-period mid-scale ramp at the kit's typical corner): 14.5 s a period here, 21.7 s
for commit 6853122, a ratio of **0.668** (the target of the architecture's cost budget is 0.5: not met, in `signoff/pending` as
cost_ratio). It was 0.556 (11.8 against 21.2 s, 06:01 the same day) before the macro benches' step
bound went from 0.5 to 0.1 ns, which ended the runs' 'timestep too small' stops (design notes). The
unit's output stage (24 to 11 devices), the range finder's logic (94 to 56 devices a window), the
ladder's decoders (460 to 266 devices) and the clock generator's MIMs (replaced by MOS capacitors)
made the saving.

The drawn unit in the macro (cost budget for the array's step): `signoff sim signoff/monwin.toml
overrange --corner tt` in two copies of one tree, one with the unit's layout key (Magic's extraction,
capacitance only), started together on this machine on 2026-12-24 at 08:36 UTC: **21.1 s a period with
63 extracted units against 11.9 s with the schematic unit, 1.77 times** (1.73 in a pair on commit
9d37176 at 06:58). The cost is the extraction's one device a finger and its dummies. Every bench now
simulates the project's own netlist of the drawn unit (`make layout`: Magic's flat extraction with
each device's fingers merged, layout/merge.py), which gives Magic's figures to the last printed digit
in the unit bench at four corners: **1.04 times** the schematic's CPU a period (the same command, three
pairs started together, 2026-12-24 15:52-16:22: 51.1 against 49.0 s summed; design notes, "The drawn
unit in every bench"). Under `make test`'s eight loaded bench runs it cost more: the macro
benches ran at 14.6-21.3 CPU seconds a period in the clean-clone CI run of commit 8421032 (2026-12-25
09:22-11:02 UTC; the results table above), against 12.5 in that of commit fcab92c with the schematic
unit, and `.ci/run` took 99.8 minutes (pending ci_minutes).

## Set-up, main job, tests

On a fresh machine of the project's kind (the chip image: ngspice 45 with d_cosim, xschem, Icarus
Verilog 13, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, and the `signoff` command), two commands
do all the set-up:

    apt-get install -y make tcl python3 python3-numpy klayout
    make

The main job, the typical 256-cycle ramp after the production trim, with its DNL:

    make ramp

The tests, the full sign-off:

    make test

`make test` runs `signoff run signoff/monwin.toml`: every locked row at every corner it names, the
project's own rows, and the planted faults (`tests/faults/*.patch`, each a deliberate test bug that
the sign-off's faults check applies to a copy; each must fail the row it names); beside it,
`signoff run signoff/cmp_array.toml` judges the drawn core (DRC with the kit's deck, LVS, extraction,
and its row on the extracted units), its output printed after the macro's. Its last line is the verdict: only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed stands on the pending list, `signoff/pending`, with
its reason, its best figure and the run that gave it. CI (`.ci/run`) installs what it uses, runs
`make test` and prints the pending list. The whole macro's start-up from a 10 ns supply ramp is a run by
hand beside the sign-off, not part of `make test` (22 CPU minutes a corner): `signoff sim
signoff/monwin.toml macro_startup --corner tt`; no row names it, so `make test` leaves it out (design notes, "No start-up").

Tools the project needs: `signoff` (the project's sign-off; it judges, it builds nothing), ngspice,
xschem, Magic (draws the core from `layout/cmp_array.tcl`), KLayout's Python module (package
klayout), Icarus Verilog (`iverilog`, `vvp`; the one in /usr/local/bin, which matches ngspice's
d_cosim), Yosys (`make synth` maps the encoder onto sg13g2_stdcell), Tcl and Python 3 with NumPy.

The whole-macro benches (ramp, staircase, step, trim, tone, power, modes, overrange) each run up to
`MONWIN_SEGMENTS` ngspice segments side by side (4 by hand, 2 under `make test`), one thread each,
and print `bench_minutes`, `cpu_minutes`, `cpu_s_per_period` and `simulated_periods`; `make test` runs
eight benches at once.
Benches share no results: ramp, staircase and trim each run the production trim search themselves at
1.2 V and 27 C of their corner's process. `python3 tools/speed_ratio.py` sets the CPU a period of
this tree beside that of commit 6853122 (the first cut), both simulated at once on one machine.

## Layout of the repository

| path | what |
|---|---|
| `xschem/*.sch` | leaf cells, hand-drawn xschem schematics with the reason for each size beside its device |
| `spice/cmp_array.spice` | the ladder and 63 units (generated by `spice/cmp_array.sh`, committed with it) |
| `spice/monwin.spice` | the macro: pins as in the architecture |
| `spice/encoder.spice` | the encoder's d_cosim view (Icarus) |
| `rtl/` | `encoder.sv`, its SystemVerilog bench, synthesis script, make rules |
| `layout/` | `cmp_array.tcl`, the drawn core in Magic Tcl with the kit's device generators (the unit comparator so far; `make layout` builds it into build/layout/), and `extblock.py`, which adds the EXTBlock that Magic leaves out of its GDS over the rppd resistors |
| `procedure/` | the production trim procedure and its ngspice back end |
| `benches/` | ngspice decks and the command benches of the sign-off |
| `tests/faults/` | planted faults: patches of deliberate test bugs for DR-2, DR-3 and DR-5 (applied by the macro's faults check) and a layout slip in the unit (LAY-1, applied by the drawn core's) |
| `signoff/` | `monwin.toml` (the configuration), `cmp_array.toml` (the drawn core: DRC, LVS, extraction and its feedthrough row on the extracted units; `signoff run signoff/cmp_array.toml`), the locked limits copy, `pending` |
| `doc/` | `cmp_unit_layout.png` (the drawn unit comparator), `review.md` (the project's review table: each finding and the row or run that covers it), `design-notes.md` (each design failure, cause and fix), `design_review.rst` (the second review's cases that held for the plan) |
| `tools/` | `results.py` (writes the results table above from a sign-off run), `summary.py` (CI's closing count), `speed_ratio.py` (CPU a period against the first cut) |

The specification, its locked rows, the architecture and the design review come from the
project's shared documents; `signoff run` compares the locked limits with them.

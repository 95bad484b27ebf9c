# Monwin

Monwin is a 6-bit, 125 MS/s flash ADC hard macro on IHP SG13G2 (sg13_lv devices, 1.08-1.32 V,
-20..85 C) for line-scan and time-of-flight imaging chips. It uses selective current supply: eight
latched range finders with half-overlapping 16-code windows find the input's region each period,
and current-control drivers give full second-stage current only to the three or four groups of
eight unit comparators around it; the others idle at a floor current and are forced to the level
their window sets. The ends of the reference ladder trim in steps of 0.1 LSB, set by a production
procedure in Tcl (`procedure/trim.tcl`).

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
Run: the clean-clone CI run (`.ci/run`, `make test`, macro benches at tt) of 2026-12-22, 00:08 to
01:17 UTC, on commit ae009d9 (spec check 64 minutes). Verdict: **SIGNOFF FAIL**. Every miss was on
the pending list except power and current_ratio: the power bench's all-on segment stopped. Those
two rows were added to the list after the run, and the step-bench fix (df7b70c) also came after
it. This block was written by hand from the run's bench logs, not by tools/results.py. A figure is
the worst over the corners run. In that run the staircase at tt passed the bench's 30 minutes, so
its 3 wrong levels come from the first CI try of the same day, and overrange at tt stopped with
'timestep too small'.

| row | limit | figure | corners | status |
|---|---|---|---|---|
| ramp_codes | 0 codes | 0 | tt | met (words 0, 0) |
| ramp_dnl | 0.5 LSB | 0.25 | tt | met |
| staircase_codes | 0 levels | 3 (first CI try of the same day; not finished in this run) | tt | unmet, pending |
| trim_offset / trim_gain | +-0.5 LSB | -0.023 / 0.656 | tt | gain unmet (words chosen wrongly), pending |
| trim_step | 0.4 LSB | 0.101 | all four | met |
| power / current_ratio | 7.0 mW / 0.75 | stopped ('timestep too small'); 5.29 mW / 0.625 in the lead's trapezoidal run | tt | pending |
| step rows, aperture_gap, enable_margin, tap_kick | | the bench stopped on its own bug at tt | tt | pending |
| modes | 0 | 0 | tt | fast_hot not run in CI, pending |
| unit_preamp_pole | 2.0 ns | 3.40 | all four | unmet, pending |
| unit_decision | 1.0 ns | 1.17 | all four | unmet at slow corners, pending |
| unit_second_gain | >= 4 | 3.46 | all four | unmet, pending |
| unit_latch_energy | 100 fJ | 121 | all four | unmet at fast_hot, pending |
| unit_preamp_gain / unit_input_cap | >= 3 / 300 fF | 3.30 / 282 | all four | met |
| unit_forced / unit_wrong | 0 | 0 / 0 | all four | met |
| rf_decision / rf_extra_edges | 0.6 ns / 0 | 0.571 / 0 | all four | met |
| clkg_skew / driver_logic | 10 ps / 0 | 0.64 / 0 | all four | met |
| late_enable | 0 | 0 | all four | met |
| feedthrough | 0.55 LSB | 2.08 (1.13 at tt) | tt, slow_hot | unmet, pending |
| bias_units | 4-6 uA | 4.72-4.95 | all four | met |
| logic_failures / cosim_errors | 0 | 0 / 0 | tt | met |

Cost (DR-11), same run, with up to four bench runs side by side: ramp 56.7 minutes at 28.7 s of
ngspice CPU per 8 ns period of the whole macro; modes 21.9 minutes at 32.7 s a period; trim 44.1
minutes; step 22.2 minutes at 33.3 s a period (the first CI try: ramp 52.4 minutes at 27.5 s a
period). The lead's unloaded speed runs gave about 17 s a period (design notes).
<!-- results:end -->

CPU per simulated period of the whole macro against the first cut (RV-7): `python3
tools/speed_ratio.py 6853122 8`, run on this machine on 2026-12-23 at 06:01 UTC on the tree of the
closing commit's cells (both netlists simulated at once, one thread each, the same 8-period
mid-scale ramp at the kit's typical corner, both converting the same codes): 11.8 s a period here,
21.2 s for commit 6853122, a ratio of **0.556** (the issue's target is 0.5: not met, in
`signoff/pending` as cost_ratio). The unit's output stage (24 to 11 devices), the range finder's
logic (94 to 56 devices a window), the ladder's decoders (460 to 266 devices) and the clock
generator's MIMs (replaced by MOS capacitors) made it.

## Set-up, main job, tests

On a fresh machine of the project's kind (the chip image: ngspice 45 with d_cosim, xschem, Icarus
Verilog 13, Yosys, the IHP SG13G2 kit under `$PDK_ROOT`, and the `signoff` command), two commands
do all the set-up:

    apt-get install -y make tcl python3 python3-numpy
    make

The main job, the typical 256-cycle ramp after the production trim, with its DNL:

    make ramp

The tests, the full sign-off:

    make test

`make test` runs `signoff run signoff/monwin.toml`: every locked row at every corner it names, and
the project's own rows. Its last line is the verdict: only **SIGNOFF PASS** is signed off.
SIGNOFF OPEN means that everything that failed stands on the pending list, `signoff/pending`, with
its reason, its best figure and the run that gave it. CI (`.ci/run`) installs what it uses, runs
`make test` and prints the pending list.

Tools the project needs: `signoff` (the project's sign-off; it judges, it builds nothing), ngspice,
xschem, Icarus Verilog (`iverilog`, `vvp`; the one in /usr/local/bin, which matches ngspice's
d_cosim), Yosys (`make synth` maps the encoder onto sg13g2_stdcell), Tcl and Python 3 with NumPy.

The whole-macro benches (ramp, staircase, step, trim, power, modes, overrange) each run up to four
ngspice segments side by side, one thread each, and print `bench_minutes`, `cpu_s_per_period` and
`simulated_periods`. The production trim search runs once for each process and netlist in a run
(the corners of one process share the words found at 1.2 V and 27 C); the benches that need the
words wait for it. `python3 tools/speed_ratio.py` sets the CPU a period of this tree beside that of
commit 6853122 (the first cut), both simulated at once on one machine.

## Layout of the repository

| path | what |
|---|---|
| `xschem/*.sch` | leaf cells, hand-drawn xschem schematics with the reason for each size beside its device |
| `spice/cmp_array.spice` | the ladder and 63 units (generated by `spice/cmp_array.sh`, committed with it) |
| `spice/monwin.spice` | the macro: pins as in the architecture |
| `spice/encoder.spice` | the encoder's d_cosim view (Icarus) |
| `rtl/` | `encoder.sv`, its SystemVerilog bench, synthesis script, make rules |
| `procedure/` | the production trim procedure and its ngspice back end |
| `benches/` | ngspice decks and the command benches of the sign-off |
| `signoff/` | `monwin.toml` (the configuration), the locked limits copy, `pending` |
| `doc/` | `review.md` (the project's review table: each finding and the row or run that covers it), `design-notes.md` (each design failure, cause and fix), `design_review.rst` (the second review's cases that held for the plan) |
| `tools/` | `results.py` (writes the results table above from a sign-off run), `summary.py` (CI's closing count), `speed_ratio.py` (CPU a period against the first cut) |

The specification, its locked rows, the architecture and the design review come from the
project's shared documents; `signoff run` compares the locked limits with them.

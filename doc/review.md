# Monwin review table

One line for each finding of the design review of the plan (DR-1..DR-11) and for each case of the
second review of the plan: the row, bench or run that covers
it, and its result now. "Now" is the sign-off run named in the README unless a line names another
run. Rows named here are those of `signoff/monwin.toml` (the project's own) or of the locked limits.

## Design review of the plan

| id | finding (short) | covered by | result now |
|---|---|---|---|
| DR-1 | one string: both trim words act on the span only | two strings, each word trims its own end (tops of strings B and A); ladder bench prints each word's far-end effect; rows trim_step, trim_offset, trim_gain | see README: trim_step, trim_offset, trim_gain; far-end ratio 64-66 (ladder bench) |
| DR-2 | forced levels reach therm through a live mux after the encoder's edge | unit output latch loads hi at clk_u, the decision overwrites it; rows deselected_forced, step_between (all corners); project row unit_forced; planted fault tests/faults/dr2_live_force_mux.patch (a live output mux) fails unit_forced | see README: deselected_forced, step_between, unit_forced, faults |
| DR-3 | window output glitches when both edges flip in one strobe | rf_window updates win once, after both decisions; rows window_latched (step bench, all corners) and rf_extra_edges (rf_edges bench, full-window jumps); planted fault tests/faults/dr3_window_glitch.patch (win a static AND of two held edges) fails rf_extra_edges | see README: window_latched, rf_extra_edges, faults |
| DR-4 | asynchronous allon | allon sampled at clk_rf (a flip-flop in monwin.spice); project row modes (allon at 16 phases on DC) | see README: modes |
| DR-5 | over-range sets no window | open edges removed by logic in rf_window (use_lo, use_hi); a period with no window enables every group; project rows overrange and rf_open_edges; planted fault tests/faults/dr5_open_edge_on_refs.patch (open edges tied to refn/refp, no use_lo/use_hi logic) fails rf_open_edges | see README: overrange, rf_open_edges, faults |
| DR-6 | offset budget does not close | input devices 40 um^2 (72 in the first cut), preamp gain >= 3, second-stage gain >= 4; row unit_offset_sigma (offset bench, 63 units, 2 samples at each slow corner, in CI); project rows unit_preamp_gain, unit_second_gain, offset_one_draw | see README: unit_offset_sigma, offset_one_draw; unit_second_gain unmet at slow_hot and fast_hot (pending) |
| DR-7 | two-bit bubbles OR'd to 63 by a one-hot ROM | majority then ones-count (logic bench: clean codes, single and multi-bit bubbles, DR-7's 53/58 case); matched clk_g gating, project row clkg_skew | logic: failures = 0 of 15057 cases; see README: clkg_skew, step_between |
| DR-8 | input capacitance; "next period" undefined | project row unit_input_cap (<= 300 fF); step_settled counts conversions by their sampling instants | see README: unit_input_cap, step_settled |
| DR-9 | preamp pole missing from the timing chain | project rows unit_preamp_pole (<= 2 ns), aperture_gap (t_d <= 2 ns), enable_margin (>= 0.2 ns) | unit_preamp_pole unmet (pending); see README |
| DR-10 | ladder resistance squeezed between settling and trim | 12.5 ohm segments, trim switches one-hot at the strings' tops; project row tap_kick (middle edge taps at clk_u during steps) | see README: tap_kick |
| DR-11 | simulation time | seconds per period measured; macro benches split into up to four segments side by side; each bench prints bench_minutes and cpu_s_per_period | README, "Cost of the benches" |

## Second review of the plan

The cases were found by reading the plan and the specification; each was then run as below.

| case | held for the plan? | what was run | result now |
|---|---|---|---|
| 1. Input feedthrough bends the ladder at 10 MHz: each unit's pairs couple vinp onto string A and vinn onto string B, so the middle thresholds move with the input's slope while the end ones stay put; no row saw it | held. With the 12.5 ohm segments now drawn it is a quarter of the case's estimate at 2.7 kohm a string, but still too large | project bench feedthrough (array, ladder, 63 units, full-scale 10 MHz tone through 50 ohm): the shift of T_16..T_48 at the instant the tone crosses each; row feedthrough (limit 0.55 LSB, which keeps the third harmonic near -47 dBc) at tt and slow_hot | fixed in the unit: a matched capacitance from the opposite input onto each tap cancels the charge (RV-3); row feedthrough now at every corner (0.15 LSB at tt, 0.49 LSB at slow_hot in the first cut's figures of 1.13 and 2.08 LSB); the transistor tone bench (row tone_sndr) at tt and slow_hot; see README |
| 2. A range finder balanced at its edge can raise a group's enable during the unit strobe; the output latch then keeps last period's levels | held for the plan as written (a latch that loads only a decision) | the unit's output latch is preloaded with hi at clk_u and only a completed StrongARM decision overwrites it (xschem/cmp_unit.sch); project bench late_enable sweeps en and clk_g from -0.4 to +1.1 ns around clk_u with the force level and the decision agreeing, both ways; row late_enable | fixed: 0 errors in 32 cases at each of the four corners (late_enable bench, `signoff sim`, 2026-12-23; see README for the CI run). In the second-cut unit the preload stops when the StrongARM starts, not when it completes |

## Review of the first cut (RV-1..RV-9)

The review of the landed first cut (commit 6853122). "Result now" is the CI run named in the
README unless the line names another run.

| id | finding (short) | covered by | result now |
|---|---|---|---|
| RV-1 | the step bench never judged a step | step bench rewritten: settled codes are the levels' codes 1 and 62, every conversion after the first post-step one judged (at least two a step); rows step_between, step_settled at every corner | step bench judged at every corner; step_settled 0 at all four corners (met); step_between 2 codes at every corner (pending: the steps whose edge lands between clk_rf and clk_u) |
| RV-2 | enable margin, tap kick and input kick could not show their failure | signed margin from the last edge of en, hi or a clk_g rise in strobe +- P/2; tap kick as (a28 - b36), (a36 - b28); input kick as (vinp - vinn) against the source at steady strobes; project rows enable_margin, tap_kick, input_kick | enable_margin 1.64 ns at tt, 1.70 at fast_hot, -0.21 and -0.20 ns at the slow corners (pending; -0.86 ns before t_d went to 2.5-2.8 ns), tap_kick 3.3-5.1 LSB and input_kick 0.22-0.42 LSB (pending); the signed margin found the late force level of the hi ripple, fixed by an OR tree (design notes) |
| RV-3 | input feedthrough bends the ladder (10 MHz tone; full-scale steps) | matched capacitance from the opposite input onto each tap in the unit; project row feedthrough at every corner; tap_kick in the step bench | feedthrough at the four corners: see README; tone_sndr 34.4 dB at tt and 36.2 dB at slow_hot (met); the step kick is not cancelled (tap_kick, pending) |
| RV-4 | the trim search read a ladder still moving | decoder sized for the switch gates; ladder bench figure word_settle_ns (project row word_settle); the back end's word wait; rows trim_offset, trim_gain, staircase_codes | word_settle 2.65-3.33 ns (met); the ladder's decoders had no supply in the macro (vdd renamed; fixed); the search returns 3 and 3 on every process; trim_offset -0.023 and trim_gain 0.000 LSB at tt and the slow corners; staircase_codes 0 at tt and the slow corners; trim at fast_hot stopped (pending) |
| RV-5 | slow preamp recovery after a full-scale jump | project row unit_recovery (unit_recovery bench), row step_settled | unit_recovery 0 at every corner, tau_pre 1.53-1.80 ns (met); step_settled as RV-1 |
| RV-6 | power and overrange stopped with 'timestep too small' | cause found: the units' static output latches start metastable (60 of 63 at 0.58 V after the operating point, at tt) and resolve together in the first nanoseconds; rows power, current_ratio, overrange | power, overrange and every other macro bench run to their figures at every corner (README); fixed on the way: metastable start, the ladder's floating supply, the clock generator's MIMs, the range finders' tail precharge and steps of up to 0.5 ns across the clock generator's timed edge (design notes) |
| RV-7 | CI ran the macro benches at tt only | every locked row at every corner in `make test`; fewer devices in unit and range finder; the trim search once a process; `tools/speed_ratio.py` against 6853122 | every locked row runs at every corner it names in `make test`; CPU a period 0.556 of 6853122's (cost_ratio, pending: target 0.5); the CI run's time in the README |
| RV-8 | pending lines not true, runs named after people | every pending line names its run (command, corner, commit, date) and cause, rewritten from the closing CI run | the pending list of the closing run |
| RV-9 | no operating point at slow_cold | every node of the unit, ladder and range finder given a defined DC state; every macro bench and the offset bench at slow_cold in CI | every macro bench and the offset bench start at slow_cold (the runs of 2026-12-23); the ladder, range-finder and late-enable benches' operating points still take gmin stepping (direct_op, pending) |

## Review of the drawn unit and the corners (RV-10..RV-16)

The review of commit e6caa08. "Result now" is the CI run named in the README unless the line names
another run.

| id | finding (short) | covered by | result now |
|---|---|---|---|
| RV-10 | the drawn unit doubles the preamp-output load (p1 about 70 fF of wiring), 78.8 x 91.8 um | the unit redrawn compact (shared diffusion, one ring a matched group, end dummies, p1 in one local channel); p1 wiring read from the extraction; rows unit_preamp_pole, unit_decision, unit_recovery, unit_offset_sigma on the extracted unit once its layout key is in | drawn: 34.28 x 91.4 um, p1p 13.73 fF and p1n 14.48 fF (limit 15, 0.75 fF apart), DRC/LVS/extraction pass (design notes). Not met on its extraction: the StrongARM and output latch wiring (pole 2.148 ns, wrong decisions at slow_cold), so the macro still simulates the schematic unit. The latch redrawn compact (2026-12-24: ap 7.6, out 5.5 fF, p1p 13.20, p1n 13.85 fF): wrong and forced 0 on the extraction, but pole 2.21 ns at slow_cold, decision 1.012 ns at slow_hot, energy 110-201 fJ (unit bench on the extraction, 07:52-07:56; design notes); the extraction costs 1.77 times the schematic a macro period (README) (pending: drawn_unit_in_macro, unit_pitch); every bench now simulates the drawn unit's merged extraction (Magic's figures to the last digit, 1.04 times the schematic's CPU in pairs); on it, with the second stage's Miller neutralisation (MNA, MNB), pole 1.59-1.82 ns, decision 0.36-1.00 ns, recovery met, energy 102.7-175.3 fJ missed (the clean-clone CI run of commit 75da088, 2026-12-24 17:27-19:16; pending unit_latch_energy) |
| RV-11 | the inputs cannot run on the unit's 0.2 um Metal3 tracks | full-width TopMetal2 lines (2 um; supplies 3 um) through the unit; resistance and row delay computed in the design notes | 189 mohm a pitch; vinp/vinn skew 6.5 ps fed from a row's centre (27.5 ps from an end; limit 25 ps): met by calculation for a centre feed; the extracted array is not built (drawn_core) |
| RV-12 | step_between's cause is the pairs' feedforward (L = 2 um) | pairs 40u/1u with 15 fF neutralisation onto the opposite preamp output; kick bench row kick_end_errors at every corner; the step bench's phases every 50 ps within 0.6 ns of the measured clk_u | kick_end_errors 0 at every corner; step_between 0 codes at every corner (met; 2 before, 16 with the old unit and the phases near clk_u) |
| RV-13 | unit_offset_sigma misses at slow_hot (2.08 mV), the comparator's own | bleed 12u/2u, second stage 8u/0.4u, StrongARM inputs 3u/0.4u; bench unit_shares prints each stage's share; row unit_offset_sigma at both slow corners | unit_offset_sigma 1.40 / 1.51 mV at slow_cold and 1.55 / 1.75 mV at slow_hot on the schematic unit (met; not yet on the extracted unit, pending drawn_unit_in_macro); shares at tt: pairs 0.63, second stage 0.28 (bench unit_shares, `signoff sim`, 2026-12-24; no row, so sign-off does not run it); current_ratio 0.761 in that run; with the second stage at 45 uA (MT2S 8 units, M21/M22 10u/0.3u) 0.648 (`signoff sim signoff/monwin.toml power --corner tt`, 2026-12-24 07:01-07:09) and unit_offset_sigma 1.55 / 1.76 mV at slow_hot (`signoff sim signoff/monwin.toml offset --corner slow_hot`, ended 07:36); the share bench has a row, unit_offset_est (1.58-1.72 mV); on the drawn unit (the CI run of commit 75da088): 1.455 mV at slow_cold sample 1, 1.649 / 1.643 mV at slow_hot; slow_cold sample 2 stopped ('Transient op failed'; pending unit_offset_sigma) |
| RV-14 | CI would pass 120 minutes once the array is extracted | offset bench at half the step bound and 8 steps; benches share no results (no build/trim_words; each bench that needs the words runs the search); six bench runs at once; `.ci/run`'s time in the README | `.ci/run` 92.1 minutes on 8 cores (target 90, pending ci_minutes; README); sign-off lets no bench give another's figures (pending: trim_search_shared, a 'tool:' row); after it the decks end at the last read conversion, the staircase runs in two segments, the step bench in four, eight benches of two segments (design notes): about 85 minutes by a schedule model, not yet measured in a clean-clone run; measured: 85.1 minutes in the CI run of commit fcab92c (schematic unit), 108.7 minutes in that of commit 75da088 with every bench on the drawn unit, 99.8 in that of commit 8421032 (pending ci_minutes) |
| RV-15 | enable_margin and the aperture bench misjudge; project files cite issues | own strobe = first clk_g rise after clk_u in a group enabled at clk_u; aperture bench strobes through a cc_driver's clk_g; project files in the project's terms | enable_margin 0.90 ns at slow_cold, 1.07 at slow_hot (met); aperture_gap 2.23 / 2.35 ns at the slow corners with the new unit in that run; with the clock generator's delay 0.44 ns shorter 1.68 / 1.79 / 1.90 / 1.56 ns at tt / slow_cold / slow_hot / fast_hot (aperture bench, 2026-12-24 07:29) and enable_margin 0.576 ns at slow_cold (step bench, 07:13-07:30); project files reworded |
| RV-16 | the macro stops on a long full-scale tone | the range finders' clock tails at 0.75u (the 16 StrongARMs' tails fell together at 13 V/ns); the tone bench in one segment of 64 conversions at tt and slow_hot | the review's failing segment and three more long-tone runs ran through (design notes); tone_sndr met at tt and slow_hot in one 69-period segment each; pending: rv16_long_tone |

## Findings after the review of the drawn unit

| id | finding (short) | covered by | result now |
|---|---|---|---|
| start-up | bias_mirror stays off after power-up, a zero-current state that no bench starting from an operating point showed | start-up branch P13/N13/N14; row bias_startup (startup bench); the whole macro from power-up (design notes) | see README: bias_startup |

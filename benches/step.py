"""Step bench (every corner): full-scale steps between the middles of codes 1 and 62, through 50 ohm
with 100 ps edges, rising and falling, at 16 phases of the clock.

Four segments side by side; each holds four phases, and each phase a rising and a falling step,
every step followed by three periods (so at least two judged conversions follow each step). The
settled codes are those of the two levels, 1 and 62 (the staircase shows the converter gives them;
design review RV-1), never codes read from the circuit. Judged on the circuit's own nodes:
  outside_codes          conversions after a step whose code lies outside 1..62, the two settled codes
  late_errors            conversions after the first one whose sampling instant (unit-latch strobe)
                         follows the step's 50 % point, more than 1 LSB from the new level's code
  deselected_decisions   (conversion, comparator) pairs where a deselected comparator's bit, as the
                         encoder takes it, is not its group's force level (invariant 1)
  window_changes         window edges beyond one after each range-finder strobe (invariant 2)
  tap_kick_lsb           DR-10, RV-2: largest move, at the unit strobe, of the differential middle
                         thresholds (a28 - b36) and (a36 - b28) from their median over the segment
  input_kick_lsb         RV-2: largest |(v(vinp) - v(vinn)) - (source)| at a unit strobe more than one
                         period after the last step, where the source is steady and only kick remains
  en_margin_ns           RV-2: least signed time from the last edge of a group's en or hi, or from a
                         clk_g rise other than the group's own strobe, in (strobe - P/2, strobe + P/2),
                         to the strobe (negative: the edge came after the strobe)
  td_ns                  clk_rf -> clk_u, mean over the run
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro as m

SEGMENTS, PHASES_PER_SEGMENT, HOLD = 4, 4, 3
LOW_CODE, HIGH_CODE = 1, 62
LOW, HIGH = (LOW_CODE - 31.5) * m.LSB, (HIGH_CODE - 31.5) * m.LSB
STROBE_EDGE = 0.15e-9  # a clk_g rise this soon after clk_u is the group's own gated strobe

corner = m.Corner("step")
words = (3, 3)  # the step rows do not name the trim; the untrimmed centre words
include = m.prelude(corner)
decks, steps = [], []
for s in range(SEGMENTS):
    points, level, mine = [(0, LOW)], LOW, []
    for i in range(PHASES_PER_SEGMENT):
        phase = (s * PHASES_PER_SEGMENT + i) / 16 * m.PERIOD
        for rising in (True, False):
            e = 2 * i + (0 if rising else 1)
            t = m.T0 + (m.WARMUP + 1 + HOLD * e) * m.PERIOD + phase  # after the first judged conversion
            new = HIGH if rising else LOW
            points += [(t, level), (t + 100e-12, new)]
            mine.append((t + 50e-12, HIGH_CODE if rising else LOW_CODE))
            level = new
    tstop = m.T0 + (m.WARMUP + 1 + HOLD * 2 * PHASES_PER_SEGMENT + 1) * m.PERIOD + 4e-9
    points.append((tstop, level))
    decks.append(m.deck(corner, include, points, tstop, words))
    steps.append(mine)

outside = late = deselected = changes = judged = 0
tap_kick = input_kick = 0.0
margins, tds = [], []
for folder, mine in zip(m.run_segments(corner, decks), steps):
    w = m.Wave(folder, corner.vdd)
    records = w.conversions()
    deselected += sum(m.deselected_errors(r) for r in records)
    changes += w.window_changes(w.rises("xdut.clk_rf")[0])
    for k, (t50, new) in enumerate(mine):
        end = mine[k + 1][0] if k + 1 < len(mine) else np.inf
        before = [r for r in records if r["ts"] < t50]
        after = [r for r in records if t50 <= r["ts"] < end]
        if not before or len(after) < 2:
            m.fail(f"{folder}: step at {t50:.3g} s has {len(after)} conversions after it, expected at least 2")
        outside += sum(1 for r in after if not LOW_CODE <= r["code"] <= HIGH_CODE)
        late += sum(1 for r in after[1:] if abs(r["code"] - new) > 1)
        judged += len(after) - 1
    strobes = w.rises("xdut.clk_u")[m.WARMUP:]
    for pa, pb in (("a28", "b36"), ("a36", "b28")):
        diff = w.at(f"xdut.{pa}", strobes) - w.at(f"xdut.{pb}", strobes)
        tap_kick = max(tap_kick, float(np.max(np.abs(diff - np.median(diff)))) / m.LSB)
    edge_starts = np.array([t for t, _ in mine]) - 50e-12  # the source starts to move here
    steady = [u for u in strobes if np.all((u < edge_starts) | (u > edge_starts + m.PERIOD))]
    kick = (w.at("vinp", steady) - w.at("vinn", steady)) - (w.at("ip", steady) - w.at("in", steady))
    input_kick = max(input_kick, float(np.max(np.abs(kick))) / m.LSB)
    rf = w.rises("xdut.clk_rf")
    tds += [float(u - rf[rf < u][-1]) for u in strobes if np.any(rf < u)]
    for g in range(8):
        edges = np.concatenate([w.edges(f"xdut.en{g}"), w.edges(f"xdut.hi{g}")])
        clkg = w.rises(f"xdut.clkg{g}")  # rises only: clk_g falls half a period after each strobe
        for u in strobes:
            own = (clkg >= u) & (clkg < u + STROBE_EDGE)
            window = np.concatenate([edges, clkg[~own]])
            near = window[(window > u - m.PERIOD / 2) & (window < u + m.PERIOD / 2)]
            if len(near):
                margins.append(float(u - near.max()))
m.show("outside_codes", outside)
m.show("late_errors", late)
m.show("judged_conversions", judged)
m.show("deselected_decisions", deselected)
m.show("window_changes", changes)
m.show("tap_kick_lsb", tap_kick)
m.show("input_kick_lsb", input_kick)
m.show("td_ns", float(np.mean(tds)) * 1e9)
m.show("en_margin_ns", (min(margins) if margins else m.PERIOD / 2) * 1e9)

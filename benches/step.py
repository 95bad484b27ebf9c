"""Step bench (every corner): full-scale steps between the middles of codes 1 and 62, through 50 ohm
with 100 ps edges, rising and falling, at 16 phases of the clock.

Four segments side by side; each holds four phases, and each phase a rising and a falling step,
every step followed by three periods. For each step the settled codes are the last conversion before
it and the last before the next step. Judged on the circuit's nodes:
  outside_codes          conversions after a step whose code lies outside the two settled codes
  late_errors            conversions after the first one that samples after the step's 50 % point,
                         more than 1 LSB from the new settled code
  deselected_decisions   (conversion, comparator) pairs where a deselected comparator's bit, as the
                         encoder takes it, is not its group's force level (invariant 1)
  window_changes         window edges beyond one after each range-finder strobe (invariant 2)
  tap_kick_lsb           largest move of the middle edge taps at clk_u from their median (DR-10)
  td_ns, en_margin_ns    clk_rf -> clk_u, and the least time from an enable change to clk_u
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro as m

SEGMENTS, PHASES_PER_SEGMENT, HOLD = 4, 4, 3
LOW, HIGH = (1 - 31.5) * m.LSB, (62 - 31.5) * m.LSB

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
            mine.append(t + 50e-12)
            level = new
    tstop = m.T0 + (m.WARMUP + 1 + HOLD * 2 * PHASES_PER_SEGMENT + 1) * m.PERIOD + 4e-9
    points.append((tstop, level))
    decks.append(m.deck(corner, include, points, tstop, words))
    steps.append(mine)
outside = late = deselected = changes = 0
kick, margins, tds = 0.0, [], []
for folder, mine in zip(m.run_segments(corner, decks), steps):
    w = m.Wave(folder, corner.vdd)
    records = w.conversions()
    deselected += sum(m.deselected_errors(r) for r in records)
    changes += w.window_changes(w.rises("xdut.clk_rf")[0])
    for k, t50 in enumerate(mine):
        end = mine[k + 1] if k + 1 < len(mine) else np.inf
        before = [r for r in records if r["ts"] < t50]
        after = [r for r in records if t50 <= r["ts"] < end]
        if not before or len(after) < 2:
            m.fail(f"{folder}: step at {t50:.3g} s has too few conversions around it")
        old, new = before[-1]["code"], after[-1]["code"]
        lo, hi = min(old, new), max(old, new)
        outside += sum(1 for r in after if not lo <= r["code"] <= hi)
        late += sum(1 for r in after[1:] if abs(r["code"] - new) > 1)
    strobes = w.rises("xdut.clk_u")
    taps = np.array([[w.at(f"xdut.{n}", strobes[m.WARMUP:])] for n in ("a28", "b36", "a36", "b28")])[:, 0, :]
    kick = max(kick, float(np.max(np.abs(taps - np.median(taps, axis=1, keepdims=True)))) / m.LSB)
    rf = w.rises("xdut.clk_rf")
    tds += [float(u - r[r < u][-1]) for u in strobes if np.any(rf < u)]
    en_edges = np.concatenate([w.edges(f"xdut.en{g}") for g in range(8)])
    for u in strobes:
        prior = en_edges[(en_edges < u) & (en_edges > u - m.PERIOD / 2)]
        if len(prior):
            margins.append(float(u - prior.max()))
m.show("outside_codes", outside)
m.show("late_errors", late)
m.show("deselected_decisions", deselected)
m.show("window_changes", changes)
m.show("tap_kick_lsb", kick)
m.show("td_ns", float(np.mean(tds)) * 1e9)
m.show("en_margin_ns", (min(margins) if margins else m.PERIOD / 2) * 1e9)

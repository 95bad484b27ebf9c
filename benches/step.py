"""Step bench: full-scale steps between the middles of codes 1 and 62, at 16 clock phases and near clk_u."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro as m

SEGMENTS, HOLD = 3, 2  # HOLD: periods a step, so two conversions follow it (the first, and one judged)
LOW_CODE, HIGH_CODE = 1, 62
LOW, HIGH = (LOW_CODE - 31.5) * m.LSB, (HIGH_CODE - 31.5) * m.LSB
NEAR, NEAR_STEP = 0.6e-9, 50e-12  # steps every 50 ps within 0.6 ns of the measured clk_u
EXTRA = 1  # one more each side: 0.65 ns placed (with two, the CI run of b5d7e38 reached 0.71 ns or more; 0.575 needed)

corner = m.Corner("step")
words = (3, 3)  # the step rows do not name the trim; the untrimmed centre words
include = m.prelude(corner)


def segment(phases):
    """A deck with a rising and a falling step at each (phase, near) in turn, and its steps."""
    points, level, mine, slot, last = [(0, LOW)], LOW, [], m.WARMUP + 1, 0.0  # after the first judged conversion
    for phase, is_near in phases:
        slot += phase < last  # a period more where the phase goes back, so HOLD periods at least
        last = phase
        for rising in (True, False):
            t = m.T0 + slot * m.PERIOD + phase - 50e-12
            slot += HOLD
            new = HIGH if rising else LOW
            points += [(t, level), (t + 100e-12, new)]
            mine.append((t + 50e-12, HIGH_CODE if rising else LOW_CODE, is_near))
            level = new
    tstop = m.T0 + (slot + 1) * m.PERIOD + 4e-9  # the last step's second conversion, read from dout
    points.append((tstop, level))
    return m.deck(corner, include, points, tstop, words), mine


# phases: the step's 50 % point after a clk rise. The first segment (four of the 16 phases) runs first
# and gives clk -> clk_u at its end; clk_u's delay falls for about 30 periods from the start of a run,
# so the other segments hold their clock phases first and the steps near clk_u after them.
spread = [(n / 16 * m.PERIOD, False) for n in range(16)]
first = spread[::4]
deck0, mine0 = segment(first)
pre = m.run_segments(corner, [deck0], "first")
strobes = m.Wave(pre[0], corner.vdd).rises("xdut.clk_u")[-4:]
delay = float(np.mean((strobes - m.T0) % m.PERIOD))
reach = round(NEAR / NEAR_STEP) + EXTRA
near = [(delay + j * NEAR_STEP, True) for j in range(-reach, reach + 1)]
rest = [ph for ph in spread if ph not in first]
decks, steps = [], []
for s in range(SEGMENTS):
    deck, mine = segment(rest[s::SEGMENTS] + near[s::SEGMENTS])
    decks.append(deck)
    steps.append(mine)

outside = late = deselected = changes = judged = 0
tap_kick = input_kick = 0.0
margins, tds, near_offsets = [], [], []
for folder, mine in zip(pre + m.run_segments(corner, decks), [mine0] + steps):
    w = m.Wave(folder, corner.vdd)
    records = w.conversions()
    deselected += sum(m.deselected_errors(r) for r in records)
    changes += w.window_changes(w.rises("xdut.clk_rf")[0])
    strobes = w.rises("xdut.clk_u")
    for k, (t50, new, is_near) in enumerate(mine):
        end = mine[k + 1][0] if k + 1 < len(mine) else np.inf
        before = [r for r in records if r["ts"] < t50]
        after = [r for r in records if t50 <= r["ts"] < end]
        if not before or len(after) < 2:
            m.fail(f"{folder}: step at {t50:.3g} s has {len(after)} conversions after it, expected at least 2")
        outside += sum(1 for r in after if not LOW_CODE <= r["code"] <= HIGH_CODE)
        late += sum(1 for r in after[1:] if abs(r["code"] - new) > 1)
        judged += len(after) - 1
        if is_near:
            near_offsets.append(t50 - strobes[np.argmin(np.abs(strobes - t50))])
    strobes = strobes[m.WARMUP:]
    for pa, pb in (("a28", "b36"), ("a36", "b28")):
        diff = w.at(f"xdut.{pa}", strobes) - w.at(f"xdut.{pb}", strobes)
        tap_kick = max(tap_kick, float(np.max(np.abs(diff - np.median(diff)))) / m.LSB)
    edge_starts = np.array([t for t, _, _ in mine]) - 50e-12  # the source starts to move here
    steady = [u for u in strobes if np.all((u < edge_starts) | (u > edge_starts + m.PERIOD))]
    kick = (w.at("vinp", steady) - w.at("vinn", steady)) - (w.at("ip", steady) - w.at("in", steady))
    input_kick = max(input_kick, float(np.max(np.abs(kick))) / m.LSB)
    rf = w.rises("xdut.clk_rf")
    tds += [float(u - rf[rf < u][-1]) for u in strobes if np.any(rf < u)]
    for g in range(8):
        edges = np.concatenate([w.edges(f"xdut.en{g}"), w.edges(f"xdut.hi{g}")])
        clkg = w.rises(f"xdut.clkg{g}")  # rises only: clk_g falls half a period after each strobe
        for u in strobes:
            own = np.zeros(len(clkg), bool)
            later = np.nonzero(clkg >= u)[0]
            if w.at(f"xdut.en{g}", u) > w.half and len(later):
                own[later[0]] = True  # the group's own strobe: its first clk_g rise after clk_u
            window = np.concatenate([edges, clkg[~own]])
            near_edges = window[(window > u - m.PERIOD / 2) & (window < u + m.PERIOD / 2)]
            if len(near_edges):
                margins.append(float(u - near_edges.max()))
near_offsets = np.sort(near_offsets)
if len(near_offsets) < 2 or near_offsets[0] > -NEAR + NEAR_STEP / 2 or near_offsets[-1] < NEAR - NEAR_STEP / 2:
    m.fail(f"the steps near clk_u lie {near_offsets[0] * 1e9:.3f} to {near_offsets[-1] * 1e9:.3f} ns from it, do not span -0.575..+0.575 ns")
m.show("outside_codes", outside)
m.show("late_errors", late)
m.show("judged_conversions", judged)
m.show("deselected_decisions", deselected)
m.show("window_changes", changes)
m.show("tap_kick_lsb", tap_kick)
m.show("input_kick_lsb", input_kick)
m.show("td_ns", float(np.mean(tds)) * 1e9)
m.show("clk_u_delay_ns", delay * 1e9)
m.show("near_first_ns", float(near_offsets[0]) * 1e9)
m.show("near_last_ns", float(near_offsets[-1]) * 1e9)
inside = near_offsets[np.abs(near_offsets) <= NEAR]
m.show("near_gap_ps", float(np.max(np.diff(inside))) * 1e12 if len(inside) > 1 else 0.0)
m.show("near_steps", len(inside))
m.show("en_margin_ns", (min(margins) if margins else m.PERIOD / 2) * 1e9)

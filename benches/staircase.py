"""Staircase bench: the production trim search, then the 64 mid-code DC levels, trim held."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro as m

SEGMENTS, PER_SEGMENT, HOLD = 2, 32, 1  # two warm-ups a corner, not four
period = float(os.environ.get("STAIRCASE_PERIOD_NS", "8")) * 1e-9

corner = m.Corner("staircase")
words = m.trim_words(corner)
include = m.prelude(corner)
decks, changes = [], []
for s in range(SEGMENTS):
    points, mine = [], []
    for i in range(PER_SEGMENT):
        c = s * PER_SEGMENT + i
        level = (c - 31.5) * m.LSB
        # change 1.5 ns after the nominal strobe before the level's conversion (clk_u moves by 0.5 ns over a run's first 30 periods)
        t_change = m.T0 + m.APERTURE + (m.WARMUP + HOLD * i - 1) * period + 1.5e-9
        if i == 0:
            points.append((0, level))
        else:
            points += [(t_change, points[-1][1]), (t_change + 100e-12, level)]
            mine.append(t_change)
    tstop = m.T0 + (m.WARMUP + HOLD * PER_SEGMENT) * period + 4e-9  # the last conversion's dout, read 3 ns after clk_rf
    points.append((tstop, points[-1][1]))
    decks.append(m.deck(corner, include, points, tstop, words, period=period))
    changes.append(mine)
wrong, spans, below_min, above_min, codes = 0, [], 63, 63, []
after_strobe, before_strobe = [], []  # each level change against the segment's own clk_u
for s, folder in enumerate(m.run_segments(corner, decks)):
    records = m.Wave(folder, corner.vdd).conversions()
    if len(records) < HOLD * PER_SEGMENT:
        m.fail(f"{folder}: {len(records)} conversions, expected {HOLD * PER_SEGMENT}")
    for i in range(PER_SEGMENT):
        c = s * PER_SEGMENT + i
        r = records[HOLD * i + HOLD - 1]
        codes.append(r["code"])
        wrong += r["code"] != c
        below, above = m.span(r, c)
        below_min, above_min = min(below_min, below), min(above_min, above)
        if i:
            after_strobe.append(changes[s][i - 1] - records[HOLD * i - 1]["ts"])
            before_strobe.append(r["ts"] - changes[s][i - 1] - 100e-12)
if min(after_strobe) <= 0 or min(before_strobe) <= 0:
    m.fail(f"a level change lies {min(after_strobe) * 1e9:.3f} ns after the previous strobe and "
           f"{min(before_strobe) * 1e9:.3f} ns before its own")
m.show("trim_lo", words[0])
m.show("trim_hi", words[1])
m.show("wrong_codes", wrong)
m.show("span_codes", min(below_min, above_min))
m.show("span_below_codes", below_min)
m.show("span_above_codes", above_min)
m.show("change_after_strobe_ns", min(after_strobe) * 1e9)
m.show("change_before_strobe_ns", min(before_strobe) * 1e9)
(corner.folder / "codes.txt").write_text(" ".join(map(str, codes)) + "\n")

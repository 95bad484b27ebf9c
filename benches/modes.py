"""Modes bench (project's own, DR-4): allon toggled at 16 phases of the clock on DC levels.

Two segments side by side, on the middles of codes 32 and 7. allon changes every period, its edge
moving by 1/16 of a period each time, so over 16 edges a segment (8 rises, 8 falls) each phase of the
clock sees one edge, and every conversion after an edge is judged. allon is sampled at
clk_rf, so every conversion must stay within 1 LSB of the level's code. Prints mode_errors.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro as m

corner = m.Corner("modes")
words = (3, 3)
include = m.prelude(corner)
codes, decks = (32, 7), []
for c in codes:
    level = (c - 31.5) * m.LSB
    points, value = [(0, 0.0)], 0.0
    for e in range(16):
        t = m.T0 + (m.WARMUP + e) * m.PERIOD + e / 16 * m.PERIOD
        new = 0.0 if value else corner.vdd
        points += [(t, value), (t + 50e-12, new)]
        value = new
    tstop = m.T0 + (m.WARMUP + 16 + 2) * m.PERIOD + 4e-9
    points.append((tstop, value))
    decks.append(m.deck(corner, include, [(0, level), (tstop, level)], tstop, words, allon_points=points))
errors = 0
for c, folder in zip(codes, m.run_segments(corner, decks)):
    records = m.Wave(folder, corner.vdd).conversions()
    if len(records) < 16:
        m.fail(f"{folder}: {len(records)} conversions")
    errors += sum(1 for r in records if abs(r["code"] - c) > 1)
m.show("mode_errors", errors)

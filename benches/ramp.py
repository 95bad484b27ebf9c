"""Ramp bench: the production trim search, then a 256-cycle full-scale ramp, four samples a code."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro as m

SEGMENTS, PER_SEGMENT = 4, 64

corner = m.Corner("ramp")
words = m.trim_words(corner)
include = m.prelude(corner)
slope = m.LSB / 4 / m.PERIOD           # volts a second: a quarter LSB a period
decks = []
for s in range(SEGMENTS):
    first = s * PER_SEGMENT - m.WARMUP  # sample index of the segment's conversion 0
    ts0 = m.T0 + m.APERTURE             # nominal sampling instant of conversion 0
    level = lambda t: ((first + 0.5) / 4 - 32) * m.LSB + slope * (t - ts0)
    tstop = m.T0 + (m.WARMUP + PER_SEGMENT) * m.PERIOD + 4e-9  # the last conversion's dout, read 3 ns after clk_rf
    decks.append(m.deck(corner, include, [(0, level(0)), (tstop, level(tstop))], tstop, words))
codes = []
for folder in m.run_segments(corner, decks):
    records = m.Wave(folder, corner.vdd).conversions()
    if len(records) < PER_SEGMENT:
        m.fail(f"{folder}: {len(records)} conversions, expected {PER_SEGMENT}")
    codes += [r["code"] for r in records[:PER_SEGMENT]]
counts = [codes.count(c) for c in range(64)]
dnl = [counts[c] / 4 - 1 for c in range(1, 63)]
m.show("trim_lo", words[0])
m.show("trim_hi", words[1])
m.show("missing_codes", sum(1 for c in counts if c == 0))
m.show("dnl_max_lsb", max(abs(x) for x in dnl))
m.show("dnl_min_lsb", min(dnl))
m.show("nonmonotonic_steps", sum(1 for a, b in zip(codes, codes[1:]) if b < a))
(corner.folder / "codes.txt").write_text(" ".join(map(str, codes)) + "\n")

"""Over-range bench (project's own, DR-5): levels and steps at +-1.1 and +-1.5 of full scale.

One run: +1.1, -1.1, +1.5, -1.5, +1.1 FS, each held four periods (so each change is a step of at
least 2.2 FS). From the second conversion after each change the code must be 63 above full scale
and 0 below. Prints overrange_errors.
"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro as m

corner = m.Corner("overrange")
words = (3, 3)
include = m.prelude(corner)
levels = [1.1, -1.1, 1.5, -1.5, 1.1]
points, changes = [], []
for i, x in enumerate(levels):
    t = m.T0 + m.APERTURE + (m.WARMUP + 4 * i - 0.5) * m.PERIOD
    v = x * 0.4
    points += [(t, points[-1][1]), (t + 100e-12, v)] if points else [(0, v)]
    changes.append(t if i else 0.0)
tstop = m.T0 + (m.WARMUP + 4 * len(levels) + 1) * m.PERIOD + 4e-9
points.append((tstop, points[-1][1]))
(folder,) = m.run_segments(corner, [m.deck(corner, include, points, tstop, words)])
records = m.Wave(folder, corner.vdd).conversions()
errors = 0
for i, x in enumerate(levels):
    end = changes[i + 1] if i + 1 < len(changes) else tstop
    mine = [r for r in records if changes[i] <= r["ts"] < end][1:]
    if not mine:
        m.fail(f"no conversions for level {x} FS")
    errors += sum(1 for r in mine if r["code"] != (63 if x > 0 else 0))
m.show("overrange_errors", errors)

"""Power bench (tt): macro power at 125 MS/s and the normal over all-on current ratio."""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro as m

corner = m.Corner("power")
words = (3, 3)
include = m.prelude(corner)
mid = 0.5 * m.LSB
t_avg0 = m.T0 + m.WARMUP * m.PERIOD
dc_stop = t_avg0 + 4 * m.PERIOD
tone_stop = t_avg0 + 25 * m.PERIOD
f = 10e6
amp = 0.4 - 0.5 * m.LSB
tone = [(t, amp * math.sin(2 * math.pi * f * t)) for t in np.arange(0, tone_stop + 1e-9, 0.5e-9)]
decks = [m.deck(corner, include, [(0, mid), (dc_stop, mid)], dc_stop, words),
         m.deck(corner, include, [(0, mid), (dc_stop, mid)], dc_stop, words, allon_points=[(0, corner.vdd), (dc_stop, corner.vdd)]),
         m.deck(corner, include, tone, tone_stop, words)]
results = []
for folder, stop in zip(m.run_segments(corner, decks), (dc_stop, dc_stop, tone_stop)):
    w = m.Wave(folder, corner.vdd)
    keep = (w.t >= t_avg0) & (w.t <= stop)
    t = w.t[keep]
    avg = lambda name: float(np.trapezoid(w.v[name][keep], t) / (t[-1] - t[0]))
    i_sup = -avg("i_vdd")
    p = corner.vdd * i_sup - 0.95 * avg("i_vrp") - 0.55 * avg("i_vrn")
    results.append((i_sup, p))
(i_dc, p_dc), (i_allon, p_allon), (i_tone, p_tone) = results
m.show("p_mw", max(p_dc, p_tone) * 1e3)
m.show("i_ratio", i_dc / i_allon)
m.show("p_dc_mw", p_dc * 1e3)
m.show("p_tone_mw", p_tone * 1e3)
m.show("p_allon_mw", p_allon * 1e3)
m.show("i_dc_ma", i_dc * 1e3)
m.show("i_allon_ma", i_allon * 1e3)

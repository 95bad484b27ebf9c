"""Tone bench: SNDR of a coherent full-scale tone (5 cycles in 64 samples) on the transistor macro."""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro as m

N, CYCLES, SEGMENTS = 64, 5, 1  # segments of 64 conversions or more (RV-16)
PER_SEGMENT = N // SEGMENTS
f = CYCLES / N / m.PERIOD
amp = 0.4 - 0.5 * m.LSB

corner = m.Corner("tone")
words = (3, 3)
include = m.prelude(corner)
decks = []
for s in range(SEGMENTS):
    shift = (s * PER_SEGMENT - m.WARMUP) * m.PERIOD  # conversion 0 of segment s is sample PER_SEGMENT * s - 3
    tstop = m.T0 + (m.WARMUP + PER_SEGMENT) * m.PERIOD + 4e-9  # the last conversion's dout, read 3 ns after clk_rf
    # the sampling instant of conversion 0 is near T0 + APERTURE; sample n of the tone lies there
    tone = [(t, amp * math.sin(2 * math.pi * f * (t - m.T0 - m.APERTURE + shift)))
            for t in np.arange(0, tstop + 0.25e-9, 0.25e-9)]
    decks.append(m.deck(corner, include, tone, tstop, words))
codes, ideal = [], []
for s, folder in enumerate(m.run_segments(corner, decks)):
    w = m.Wave(folder, corner.vdd)
    records = w.conversions()
    if len(records) < PER_SEGMENT:
        m.fail(f"{folder}: {len(records)} conversions, expected {PER_SEGMENT}")
    for r in records[:PER_SEGMENT]:
        codes.append(r["code"])
        vin = float(w.at("ip", r["ts"]) - w.at("in", r["ts"]))  # the source at the sampling instant
        ideal.append(min(63, max(0, math.floor(vin / m.LSB + 32))))


def spectrum(values):
    x = np.fft.rfft(np.asarray(values, float) - 31.5)
    p = np.abs(x) ** 2
    p[0] = 0.0
    return p


def alias(k):
    k %= N
    return min(k, N - k)


p = spectrum(codes)
signal = p[CYCLES]
m.show("sndr_db", 10 * math.log10(signal / (p.sum() - signal)))
m.show("h2_dbc", 10 * math.log10(max(p[alias(2 * CYCLES)], 1e-30) / signal))
m.show("h3_dbc", 10 * math.log10(max(p[alias(3 * CYCLES)], 1e-30) / signal))
q = spectrum(ideal)
m.show("sndr_ideal_db", 10 * math.log10(q[CYCLES] / (q.sum() - q[CYCLES])))
m.show("tone_mhz", f / 1e6)
(corner.folder / "codes.txt").write_text(" ".join(map(str, codes)) + "\n")

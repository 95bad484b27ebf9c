"""kick post script: the tap kick and the input kick of benches/kick.sp, as benches/step.py defines them."""
import os
import sys
from pathlib import Path

import numpy as np

LSB, PERIOD, WARMUP = 0.0125, 8e-9, 3
EDGES = [27.30e-9, 51.30e-9, 74.80e-9, 98.80e-9, 123.53e-9, 147.53e-9, 171.80e-9, 195.80e-9]
NAMES = ["clk_u", "vinp", "vinn", "sp", "sn", "a28", "b36", "a36", "b28",
         "a1", "b63", "a2", "b62", "a62", "b2", "a63", "b1", "t1", "t2", "t62", "t63",
         *[f"u{k}.{n}" for k in (1, 2, 62, 63) for n in ("p1p", "p1n", "o2p", "o2n")],
         "u1.ta", "u1.tb", "u32.ta", "u32.tb"]


def fail(message):
    print(f"kick bench error: {message}", file=sys.stderr)
    sys.exit(1)


folder = Path(sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", "."))
path = folder / "kick.txt"
if not path.is_file():
    fail(f"{path} is missing: the simulation did not finish")
raw = np.loadtxt(path)
if raw.ndim != 2 or raw.shape[1] != 2 * len(NAMES):
    fail(f"{path} has {raw.shape} columns, expected {2 * len(NAMES)}")
t = raw[:, 0]
if t[-1] < 210e-9:
    fail(f"{path} ends at {t[-1]:.4g} s, expected 214 ns")
v = {n: raw[:, 2 * i + 1] for i, n in enumerate(NAMES)}
vdd = float(np.max(v["clk_u"]))
up = np.nonzero((v["clk_u"][:-1] < vdd / 2) & (v["clk_u"][1:] >= vdd / 2))[0]
strobes = t[up] + (vdd / 2 - v["clk_u"][up]) / (v["clk_u"][up + 1] - v["clk_u"][up]) * (t[up + 1] - t[up])
if len(strobes) != 27:
    fail(f"{len(strobes)} clk_u rises, expected 27")
strobes = strobes[WARMUP:]
at = lambda name, when: np.interp(when, t, v[name])

pairs = {"T28": ("a28", "b36"), "T36": ("a36", "b28"), "T1": ("a1", "b63"), "T2": ("a2", "b62"),
         "T62": ("a62", "b2"), "T63": ("a63", "b1")}
move = {}
for key, (pa, pb) in pairs.items():
    diff = at(pa, strobes) - at(pb, strobes)
    move[key] = (diff - np.median(diff)) / LSB
tap_kick = max(float(np.max(np.abs(move[k]))) for k in ("T28", "T36"))
end_kick = max(float(np.max(np.abs(move[k]))) for k in ("T1", "T2", "T62", "T63"))

starts = np.array(EDGES)
steady = [u for u in strobes if np.all((u < starts) | (u > starts + PERIOD))]
kick = (at("vinp", steady) - at("vinn", steady)) - (at("sp", steady) - at("sn", steady))
input_kick = float(np.max(np.abs(kick))) / LSB

for n, e in enumerate(EDGES):
    i = int(np.nonzero(strobes > e)[0][0])
    u = strobes[i]
    sense = "rise" if n % 2 == 0 else "fall"
    row = " ".join(f"{k}={move[k][i]:+.2f}" for k in pairs)
    vin = (at("vinp", u) - at("vinn", u)) / LSB
    print(f"step {n + 1} {sense} edge {e * 1e9:.2f} ns, strobe {u * 1e9:.2f} ns: Vin {vin:+.1f} LSB; "
          f"threshold moves (LSB) {row}; t1 t2 t62 t63 next = "
          + " ".join(f"{at(x, u + 3e-9):.2f}" for x in ("t1", "t2", "t62", "t63")))
half = vdd / 2
end_errors = int(sum((at("t1", u + 2e-9) < half) or (at("t63", u + 2e-9) > half) for u in strobes))
print(f"tap_kick_lsb = {tap_kick:.4g}")
print(f"input_kick_lsb = {input_kick:.4g}")
print(f"end_kick_lsb = {end_kick:.4g}")
print(f"end_errors = {end_errors}")

"""Macro start-up: the whole macro from a supply ramp (bench macro_startup of signoff/monwin.toml, run by hand).

Every pin source rises from 0 with the supply over 10 ns: vdd, the references, the input's common
mode, the trim bits (words 3 and 3) and the clock's swing; the 20 uA pin current rises with the
supply from a source that needs 0.1 V of headroom below vdd (as the start-up bench feeds it). The
input is the middle of code 32 (+6.25 mV) throughout. No initial condition and no node guess: the
operating point at t = 0 has every source at 0. Prints

  t_right_ns      time from the ramp's start until dout shows the third of three right codes in a row
  first_right_strobe_ns   the unit-latch strobe of the first of those three
  first_strobe_ns the first clk_u rise
  right_codes, conversions   right codes and conversions read in the run (each strobe and its
                  code in codes.txt)
  vbn_v, vbnc_v, vbf_v       the lines at the end

and fails when the simulation fails or three right codes in a row never come.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro as m

RAMP = 10e-9
CODE = 32
TSTOP = float(os.environ.get("MACRO_STARTUP_NS", "1000")) * 1e-9  # 125 periods; the bias lines settle within 1 us
corner = m.Corner("macro_startup")
include = m.prelude(corner)
level = (CODE - 31.5) * m.LSB
up = lambda value: m.pwl([(0, 0), (RAMP, value)])
lo, hi = 3, 3
bits = lambda word, n: corner.vdd * ((word >> n) & 1)
saves = ["xdut.clk_u", "xdut.clk_rf", "d0", "d1", "d2", "d3", "d4", "d5", "xdut.vbn", "xdut.vbnc", "xdut.vbf"]
lines = [
    "* Monwin macro start-up from a 10 ns supply ramp (benches/macro_startup.py)",
    f'.include "{include}"',
    f"vdd vdd 0 {up(corner.vdd)}",
    f"vrp refp 0 {up(0.95)}",
    f"vrn refn 0 {up(0.55)}",
    "bib vdd ibias i = 20u * max(v(vdd), 0) / {vdd} * 0.5 * (1 + tanh((v(vdd) - v(ibias) - 0.1) / 0.02))",
    f"vck ck 0 pulse(0 1 {m.T0:g} 50p 50p {m.PERIOD / 2 - 50e-12:.6g} {m.PERIOD:.6g})",
    "bclk clk 0 v = v(vdd) * v(ck)",
    f"vip ip 0 {up(0.75 + level / 2)}",
    f"vin in 0 {up(0.75 - level / 2)}",
    "rsp ip vinp 50",
    "rsn in vinn 50",
    *[f"vtl{n} tl{n} 0 {up(bits(lo, n))}" for n in range(4)],
    *[f"vth{n} th{n} 0 {up(bits(hi, n))}" for n in range(4)],
    "val allon 0 0",
    "xdut vinp vinn refp refn ibias clk tl3 tl2 tl1 tl0 th3 th2 th1 th0 allon d5 d4 d3 d2 d1 d0 vdd 0 monwin",
    ".save " + " ".join(f"v({n})" for n in saves),
    f".tran 0.1n {TSTOP:.6g} 0 {m.MAX_STEP:g}",
    ".control",
    "set num_threads=1",
    "run",
    "wrdata wave.txt " + " ".join(f"v({n})" for n in saves),
    "echo @@FINISHED",
    ".endc",
    ".end",
]
folder = m.run_segments(corner, ["\n".join(lines) + "\n"])[0]
data = np.loadtxt(folder / "wave.txt")
if data.ndim != 2 or data.shape[1] != 2 * len(saves):
    m.fail(f"{folder}/wave.txt has {data.shape} columns, expected {2 * len(saves)}")
t = data[:, 0]
v = {n: data[:, 2 * i + 1] for i, n in enumerate(saves)}
half = corner.vdd / 2


def rises(name):
    x = v[name] > half
    idx = np.nonzero(~x[:-1] & x[1:])[0]
    return t[idx] + (half - v[name][idx]) * (t[idx + 1] - t[idx]) / (v[name][idx + 1] - v[name][idx])


strobes, captures = rises("xdut.clk_u"), rises("xdut.clk_rf")
if len(strobes) == 0:
    m.fail("clk_u never rose")
codes = []  # (strobe, time its code is read, code)
for ts in strobes:
    later = captures[captures > ts]
    if len(later) == 0 or later[0] + 3e-9 > t[-1]:
        continue
    tr = later[0] + 3e-9
    codes.append((ts, tr, sum(int(np.interp(tr, t, v[f"d{b}"]) > half) << b for b in range(6))))
run = [i for i in range(len(codes) - 2) if all(c[2] == CODE for c in codes[i:i + 3])]
m.show("first_strobe_ns", strobes[0] * 1e9)
m.show("conversions", len(codes))
m.show("right_codes", sum(1 for c in codes if c[2] == CODE))
(corner.folder / "codes.txt").write_text("".join(f"{ts * 1e9:.3f} {c}\n" for ts, _, c in codes))
for n in ("vbn", "vbnc", "vbf"):
    m.show(f"{n}_v", float(v[f"xdut.{n}"][-1]))
if not run:
    m.fail(f"no three right codes ({CODE}) in a row by {TSTOP * 1e9:g} ns")
m.show("first_right_strobe_ns", codes[run[0]][0] * 1e9)
m.show("t_right_ns", codes[run[0] + 2][1] * 1e9)

"""startup: the bias mirror's start-up from a supply ramp (row bias_startup).

The bias mirror with the gate loads that its lines carry in monwin, supply and the 20 uA pin current
rising together from 0, over 10 ns and over 10 us, then held for 20 us. No initial condition and no
node guess in the transient. The lines' ends are compared with the working operating point, the DC
solution of the same circuit with a node guess near it (a run of its own, so the guess cannot reach
the transient). Prints

  line_error_mv   largest |v - v_op| of vbn, vbnc and vbf at 20 us after the ramp, the worse ramp
  err_10ns_mv, err_10us_mv   the same for each ramp
  t_up_10ns_us, t_up_10us_us time from the ramp's end until all three lines stay within 5 mV of the
                  working point (20 when they never do)
  vbn_op_v, vbnc_op_v, vbf_op_v, i_op_ua   the working point and the mirror's supply current there

and exits non-zero when a simulation fails or the operating point is not the working one.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
HOLD = 20e-6          # held after the ramp, as the row says
RAMPS = {"10ns": 10e-9, "10us": 10e-6}
BAND = 5e-3           # the row's limit, for the start-up time
LINES = ["vbn", "vbnc", "vbf"]

# The lines' loads in monwin (gates counted in the macro's netlists, the drawn unit's merged extraction):
# vbn: 63 units x 17, 8 range finders x 8, the clock generator's 8: 1143 NMOS gates W=2u L=1u;
# vbf: 63 units x 4 bleed fingers W=6u L=2u; wiring from the drawn unit's extraction times 63
# (16.2 fF of vbn to vss, 9.6 fF of vbf to vdd, 1.0 fF to vss, 1.4 fF between them).
# The pin is fed as on the chip, from a source that needs 0.1 V of headroom below vdd, its 20 uA
# rising with the supply (a current source from vdd cannot pull the pin above the rail).
CIRCUIT = """\
xb ibias vbn vbnc vbf vdd 0 bias_mirror
xln 0 vbn 0 0 sg13_lv_nmos w=2u l=1u ng=1 m=1143
xlf vdd vbf vdd vdd sg13_lv_pmos w=6u l=2u ng=1 m=252
cwn vbn 0 1.02p
cwf vbf vdd 0.60p
cws vbf 0 63f
cwx vbf vbn 86f
bib vdd ibias i = 20u * max(v(vdd), 0) / {vdd} * 0.5 * (1 + tanh((v(vdd) - v(ibias) - 0.1) / 0.02))
"""


def fail(message):
    print(f"bench error: {message}", file=sys.stderr)
    sys.exit(1)


def ngspice(folder, name, text):
    (folder / f"{name}.sp").write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        fail("ngspice is not installed")
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    bad = [l for l in log.splitlines() if re.search(r"Error|error:|Timestep too small|aborted|Fatal", l)]
    if done.returncode or bad or "@@FINISHED" not in log:
        fail(f"ngspice {name}.sp failed: {(bad or log.splitlines()[-3:])[:3]}")
    return log


folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bench" / "startup")
folder.mkdir(parents=True, exist_ok=True)
header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
if not header or not netlist:
    fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run by signoff)")
prelude = Path(header).read_text() + f'\n.include "{netlist}"\n'
if not re.search(r"^\.param vdd=", prelude, re.M):
    fail(f"no .param vdd in {header}")

# The working point: DC supply and pin, a node guess at the typical working values.
op = ngspice(folder, "op", "\n".join([
    "* Monwin start-up bench: the working operating point (benches/startup.py)", prelude, CIRCUIT,
    "vdd vdd 0 {vdd}",
    ".nodeset v(vbn)=0.37 v(vbnc)=0.65 v(vbf)=0.68 v(xb.vbp)=0.55 v(xb.vbpc)=0.39 v(xb.vbr)=0.6",
    ".control", "op",
    *[f'echo "{n}_op_v = $&v({n})"' for n in LINES],
    'let i_op = -i(vdd)*1e6', 'echo "i_op_ua = $&i_op"',
    "echo @@FINISHED", ".endc", ".end", ""]))
working = {n: float(v) for n, v in re.findall(r"^(\w+)_op_v = (\S+)", op, re.M)}
i_op = re.search(r"^i_op_ua = (\S+)", op, re.M)
if set(working) != set(LINES) or not i_op:
    fail("the operating point printed no lines or current")
i_op = float(i_op[1])
# 100 uA is the mirror's design current; a zero state draws a few uA at most
if i_op < 50:
    fail(f"the operating point is not the working one: the mirror draws {i_op:.3g} uA")

errors, ups = {}, {}
for key, ramp in RAMPS.items():
    stop = ramp + HOLD
    log = ngspice(folder, f"ramp_{key}", "\n".join([
        f"* Monwin start-up bench: supply and pin current from 0 over {key}, then {HOLD * 1e6:g} us (benches/startup.py)",
        prelude, CIRCUIT,
        f"vdd vdd 0 pwl(0 0 {ramp:g} {{vdd}})",
        f".tran 1n {stop:g} 0 10n",  # 10 ns steps at most; the ramp's corners are breakpoints
        ".control", "run",
        f"wrdata ramp_{key}.txt " + " ".join(f"v({n})" for n in LINES),
        "echo @@FINISHED", ".endc", ".end", ""]))
    data = np.loadtxt(folder / f"ramp_{key}.txt")
    if data.ndim != 2 or data.shape[1] != 2 * len(LINES) or data[-1, 0] < stop * (1 - 1e-6):
        fail(f"ramp_{key}.txt holds no full run")
    t = data[:, 0]
    dev = np.max([np.abs(data[:, 2 * i + 1] - working[n]) for i, n in enumerate(LINES)], axis=0)
    errors[key] = dev[-1] * 1e3
    outside = np.nonzero(dev > BAND)[0]
    ups[key] = HOLD if len(outside) and outside[-1] == len(t) - 1 else \
        max(0.0, (t[outside[-1] + 1] if len(outside) else 0.0) - ramp)

print(f"line_error_mv = {max(errors.values()):.4g}")
for key in RAMPS:
    print(f"err_{key}_mv = {errors[key]:.4g}")
    print(f"t_up_{key}_us = {ups[key] * 1e6:.4g}")
for n in LINES:
    print(f"{n}_op_v = {working[n]:.5g}")
print(f"i_op_ua = {i_op:.4g}")

"""Offset bench: untrimmed input-referred offset of the 63 unit comparators at their ladder positions."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro as m

STEPS, SPAN, P = 8, 16e-3, 8e-9  # 8 halvings of +-16 mV: 125 uV
MAX_STEP = m.MAX_STEP / 2  # at the macro's bound itself, sample 1 at slow_hot stopped (timestep too small at ibias)
corner = m.Corner("offset")
folder = corner.folder
if "SIGNOFF_HEADER" in os.environ:
    models = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']
else:
    lib = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
    models = [f".lib {lib}/cornerMOSlv.lib mos_tt", f".lib {lib}/cornerRES.lib res_typ",
              f".lib {lib}/cornerCAP.lib cap_typ", ".param vdd=1.2", ".temp 27", ".option method=gear reltol=1e-4"]
    models += [f'.include "{m.ROOT}/build/xschem/{c}.spice"' for c in ("ladder", "cmp_unit", "bias_mirror")]
taps_a = " ".join(f"a{k}" for k in range(63, 0, -1))
taps_b = " ".join(f"b{k}" for k in range(63, 0, -1))
lines = ["* Monwin unit offsets (benches/offset.py)", *models,
         ".param " + " ".join(f"x{k}=0" for k in range(1, 64)),
         "vdd vdd 0 {vdd}", "vrp refp 0 0.95", "vrn refn 0 0.55", "ib vdd ibias 20u",
         "xb ibias vbn vbnc vbf vdd 0 bias_mirror",
         "* the ladder on its own supply net vddl: ngspice 45 renames a node called vdd (a parameter's name)\n* when it stands past about the 100th place of a line (design notes)",
         "vddl vddl 0 {vdd}",
         f"xlad refp refn {taps_a} {taps_b} tl3 tl2 tl1 tl0 th3 th2 th1 th0 vddl 0 ladder",
         "* both trim words at the untrimmed centre, 3",
         "vtl3 tl3 0 0", "vtl2 tl2 0 0", "vtl1 tl1 0 {vdd}", "vtl0 tl0 0 {vdd}",
         "vth3 th3 0 0", "vth2 th2 0 0", "vth1 th1 0 {vdd}", "vth0 th0 0 {vdd}",
         f"vcu clk_u 0 pulse(0 {{vdd}} 1n 50p 50p {P / 2 - 50e-12:g} {P:g})",
         f"vcg clk_g 0 pulse(0 {{vdd}} 1.03n 50p 50p {P / 2 - 50e-12:g} {P:g})"]
for k in range(1, 64):
    t = (k - 32) * m.LSB
    lines += [f"vip{k} ip{k} 0 {{0.75 + ({t:g} + x{k})/2}}", f"vin{k} in{k} 0 {{0.75 - ({t:g} + x{k})/2}}",
              f"xu{k} ip{k} in{k} a{k} b{64 - k} clk_u clk_g vdd 0 vbn vbf o{k} vdd 0 cmp_unit"]
lines += [".end"]
(folder / "offset.sp").write_text("\n".join(lines) + "\n")
try:
    sim = subprocess.Popen(["ngspice", "-p", "offset.sp"], cwd=folder, stdin=subprocess.PIPE,
                           stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
except FileNotFoundError:
    m.fail("ngspice is not installed")


def talk(commands):
    sim.stdin.write(commands + "\necho @@DONE\n")
    sim.stdin.flush()
    out = []
    for line in sim.stdout:
        if line.startswith("@@DONE"):
            return out
        out.append(line)
        if any(w in line for w in ("Error", "error:", "Timestep too small", "aborted", "failed!")):
            m.fail(f"ngspice: {line.strip()}")
    m.fail("ngspice ended: " + "".join(out[-5:]))


talk("set num_threads=1")
lo, hi = np.full(63, -SPAN), np.full(63, SPAN)
tread = 1e-9 + 2 * P + 3e-9


def decide(mid, step):
    """Each unit's decision (True: 1) at T_k + mid, from a three-period run after reset."""
    cmds = [f"alterparam x{k}={mid[k - 1]:.7g}" for k in range(1, 64)] + ["reset", f"tran {MAX_STEP:g} {tread + 0.1e-9:g} 0 {MAX_STEP:g}"]
    cmds += [f"meas tran m{k} find v(o{k}) at={tread:g}" for k in range(1, 64)]
    cmds += [f"echo @@ {k} $&m{k}" for k in range(1, 64)] + ["destroy all"]
    out = talk("\n".join(cmds))
    m.SPEED["periods"] += (tread + 0.1e-9) / P  # periods of the array alone (no range finders, no logic)
    got = {int(w[1]): float(w[2]) for w in (l.split() for l in out) if len(w) == 3 and w[0] == "@@"}
    if len(got) != 63:
        m.fail(f"step {step}: read {len(got)} of 63 decisions")
    return np.array([got[k] > corner.vdd / 2 for k in range(1, 64)])


for step in range(STEPS):
    mid = (lo + hi) / 2
    ones = decide(mid, step)
    hi = np.where(ones, mid, hi)   # decided 1: the trip point is at or below T_k + mid
    lo = np.where(ones, lo, mid)
# One draw through the search: after further resets, each unit 0.3 mV above its trip point found
# must decide 1 and 0.3 mV below it 0 (a new draw at reset would move each trip point by about
# sigma, and flip about four in five of them).
found = (lo + hi) / 2
repeat_changes = int(np.sum(~decide(found + 0.3e-3, "above")) + np.sum(decide(found - 0.3e-3, "below")))
sim.stdin.write("quit\n")
sim.stdin.close()
sim.wait()
offsets = (lo + hi) / 2
if np.any(np.isclose(np.abs(offsets), SPAN, atol=2 * SPAN / 2 ** STEPS)):
    m.fail("an offset reached the end of the +-16 mV search range")
np.savetxt(folder / "offsets_mv.txt", offsets * 1e3, fmt="%.4f")
m.show("sigma_mv", float(np.std(offsets, ddof=1)) * 1e3)
m.show("mean_mv", float(np.mean(offsets)) * 1e3)
m.show("max_abs_mv", float(np.max(np.abs(offsets))) * 1e3)
m.show("repeat_changes", repeat_changes)

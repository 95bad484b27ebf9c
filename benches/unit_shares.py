"""unit_shares: benches/unit_shares.sp on the simulated cmp_unit, its devices found by their nets."""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURES = ["offset_share_pairs", "offset_share_bleed", "offset_share_loads", "offset_share_second",
           "offset_share_second_loads", "offset_share_latch", "offset_sigma_est_mv"]
# role: (model, gate, the two diffusion nets) as in xschem/cmp_unit.sch
MOS = {"ma1": ("sg13_lv_nmos", "vinp", {"p1n", "ta"}), "ma2": ("sg13_lv_nmos", "vra", {"p1p", "ta"}),
       "mb1": ("sg13_lv_nmos", "vinn", {"p1p", "tb"}), "mb2": ("sg13_lv_nmos", "vrb", {"p1n", "tb"}),
       "mbp": ("sg13_lv_pmos", "vbf", {"p1p", "vdd"}), "m21": ("sg13_lv_nmos", "p1p", {"o2n", "t2"}),
       "ml1": ("sg13_lv_nmos", "o2p", {"x1", "lt"})}
RES = {"rl1": "p1p", "r21": "o2p"}  # rppd from vdd to this net, in one piece or in series pieces


def fail(message):
    print(f"bench error: {message}", file=sys.stderr)
    sys.exit(1)


def unit_devices(path):
    """Instance lines of subckt cmp_unit: name, nets, model, parameters."""
    text = Path(path).read_text().replace("\n+", " ")
    body = re.search(r"^\.subckt cmp_unit\b.*?^\.ends", text, re.M | re.S | re.I)
    if not body:
        fail(f"no .subckt cmp_unit in {path}")
    devices = []
    for line in body[0].splitlines()[1:-1]:
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        model = next((w for w in words[1:] if w in ("sg13_lv_nmos", "sg13_lv_pmos", "rppd", "cap_cmim")), None)
        if model:
            nets = words[1:words.index(model)]
            devices.append((words[0].lower(), [n.lower() for n in nets], model))
    return devices


def expressions(devices):
    """ngspice expressions for each role: sums over the fingers (and series pieces) found."""
    out = {}
    for role, (model, gate, diff) in MOS.items():
        fingers = [d for d in devices if d[2] == model and d[1][1] == gate and {d[1][0], d[1][2]} == diff]
        if not fingers:
            fail(f"no {model} with gate {gate} between {sorted(diff)} in cmp_unit")
        vec = lambda d, p: f"@n.xdut.{d[0]}.n{model}[{p}]"
        out[f"{role}_gm"] = "(" + " + ".join(vec(d, "gm") for d in fingers) + ")"
        out[f"{role}_ids"] = "(" + " + ".join(f"abs({vec(d, 'ids')})" for d in fingers) + ")"
        out[f"{role}_area"] = "(" + " + ".join(f"{vec(d, 'mult')}*{vec(d, 'w')}*{vec(d, 'l')}*1e12" for d in fingers) + ")"
    for role, net in RES.items():
        pieces, at = [], net
        while at != "vdd":
            step = [d for d in devices if d[2] == "rppd" and at in d[1][:2] and d not in pieces]
            if len(step) != 1:
                fail(f"rppd chain from {net} to vdd not found in cmp_unit (at {at})")
            pieces.append(step[0])
            at = [n for n in step[0][1][:2] if n != at][0]
        out[f"{role}_w"] = f"@n.xdut.{pieces[0][0]}.nr1[w]*1e6"
        out[f"{role}_l"] = "(" + " + ".join(f"@n.xdut.{d[0]}.nr1[l]" for d in pieces) + ")*1e6"
    return out


folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "bench" / "unit_shares")
folder.mkdir(parents=True, exist_ok=True)
header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
if not header or not netlist:
    fail("SIGNOFF_HEADER and SIGNOFF_NETLIST must be set (run by signoff)")
deck = (ROOT / "benches" / "unit_shares.sp").read_text().splitlines()
for key, expr in expressions(unit_devices(netlist)).items():
    deck = [line.replace("{" + key + "}", expr) for line in deck]
if any(re.search(r"\{(m[a-z0-9]+|r[a-z0-9]+)_(gm|ids|area|w|l)\}", line) for line in deck):
    fail("unit_shares.sp has a device placeholder this bench does not fill")
text = "\n".join([deck[0], Path(header).read_text(), f'.include "{netlist}"', *deck[1:]]) + "\n"
(folder / "shares.sp").write_text(text)
try:
    done = subprocess.run(["ngspice", "-b", "shares.sp"], cwd=folder, capture_output=True, text=True)
except FileNotFoundError:
    fail("ngspice is not installed")
log = done.stdout + done.stderr
(folder / "shares.log").write_text(log)
bad = [l for l in log.splitlines() if re.search(r"Error|error:|Timestep too small", l)]
if done.returncode or bad:
    fail(f"ngspice failed: {(bad or log.splitlines()[-3:])[:3]}")
values = dict(re.findall(r"^(offset_[a-z_]+) = (\S+)", log, re.M))
missing = [f for f in FIGURES if f not in values]
if missing:
    fail(f"no {', '.join(missing)} in shares.log")
for name in FIGURES:
    print(f"{name} = {values[name]}")

"""Trim bench: the production procedure's search at 1.2 V and 27 C, the errors after trim at the corner."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro as m

corner = m.Corner("trim")
folder = corner.folder / "procedure"
folder.mkdir(exist_ok=True)
typical = corner.name == "tt"  # the full report (before and after at 1.2 V and 27 C); elsewhere no "before"
out = m.tcl([m.ROOT / "procedure" / "trim.tcl", *([] if typical else ["--no-before"]), "--at", corner.vdd, corner.temp], folder)
values = dict(line.split(" = ", 1) for line in out.splitlines() if " = " in line)


def need(key):
    if key not in values:
        m.fail(f"the trim procedure printed no {key}: {out!r}")
    return values[key]


m.SPEED["periods"] += float(need("simulated_periods"))
for key in ("trim_lo", "trim_hi"):
    print(f"{key} = {need(key)}")
for name in ("offset", "gain") if typical else ():
    print(f"before_{name}_lsb = {need(f'before_{name}_lsb')}")
for name in ("offset_lsb", "gain_lsb", "t1_err_lsb", "t63_err_lsb"):
    print(f"{name} = {need('after_' + name)}")

"""Trim bench (every corner): the production procedure's search at 1.2 V and 27 C on this corner's
process (run once for each process and netlist, macro.trim_words), then, side by side, the end
transitions at 1.2 V and 27 C before trim (the centre words 3 and 3: the procedure's "before") and at
the corner's own supply and temperature with the words held (at tt this is the procedure's "after").
Each part is procedure/trim.tcl run from the command line in a folder of its own. Prints offset_lsb
and gain_lsb at the corner (rows trim_offset, trim_gain), the words, the end errors, and the figures
before trim.
"""
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import macro as m

corner = m.Corner("trim")
TRIM = m.ROOT / "procedure" / "trim.tcl"


def start(name, *args):
    folder = corner.folder / name
    folder.mkdir(exist_ok=True)
    try:
        return subprocess.Popen(["tclsh", str(TRIM), *map(str, args)], cwd=folder, text=True,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        m.fail("tclsh is not installed")


def finish(proc, what):
    text, _ = proc.communicate()
    if proc.returncode:
        m.fail(f"the {what} failed: {text.strip()}")
    values = dict(line.split(" = ", 1) for line in text.splitlines() if " = " in line)
    m.SPEED["periods"] += float(values.get("simulated_periods", 0))
    return values


def need(values, key, what):
    if key not in values:
        m.fail(f"the {what} printed no {key}")
    return values[key]


lo, hi = m.trim_words(corner)
before = start("before", "--words", 3, 3)
at_corner = start("corner", "--words", lo, hi, "--at", corner.vdd, corner.temp)
before, at_corner = finish(before, "before run"), finish(at_corner, "corner run")
m.show("trim_lo", lo)
m.show("trim_hi", hi)
for name in ("offset", "gain"):
    print(f"before_{name}_lsb = {need(before, f'after_{name}_lsb', 'before run')}")
for name in ("offset_lsb", "gain_lsb", "t1_err_lsb", "t63_err_lsb"):
    print(f"{name} = {need(at_corner, 'after_' + name, 'corner run')}")

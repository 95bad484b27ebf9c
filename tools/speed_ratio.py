"""CPU per simulated period of the whole macro, this tree against a reference commit, side by side.

    python3 tools/speed_ratio.py [REFERENCE_COMMIT] [PERIODS]      (defaults: 6853122, 12)

The reference commit is checked out into build/speed/ref (git worktree) and built there with its
own Makefile. Each tree writes its own deck with its own benches/macro.py (its netlist, its loader
and its transient settings) for the same stimulus: a mid-scale ramp of a quarter LSB a period from
the middle of code 30, the ramp bench's slope, trim words 3 and 3, at the kit's typical corner,
1.2 V and 27 C. The two ngspice runs start together, one thread each, on the same machine, and each
one's CPU time is read from the kernel's accounting of that process alone. Prints the CPU seconds a
period of each, their ratio (this tree over the reference) and the codes each converted. Any
failure (a build, a simulation, no codes) exits non-zero.
"""
import importlib.util
import os
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
ref = sys.argv[1] if len(sys.argv) > 1 else "6853122"
periods = int(sys.argv[2]) if len(sys.argv) > 2 else 12


def die(message):
    print(f"speed_ratio: {message}", file=sys.stderr)
    sys.exit(1)


def sh(args, cwd):
    done = subprocess.run(args, cwd=cwd, capture_output=True, text=True)
    if done.returncode:
        die(f"{' '.join(map(str, args))} failed in {cwd}: {(done.stderr or done.stdout).strip()[-500:]}")
    return done.stdout


tree = ROOT / "build" / "speed" / "ref"
if tree.exists():
    sh(["git", "worktree", "remove", "--force", str(tree)], ROOT)
tree.parent.mkdir(parents=True, exist_ok=True)
sh(["git", "worktree", "add", "--detach", str(tree), ref], ROOT)
sh(["make", "netlist", "cosim"], tree)
sh(["make", "netlist", "cosim"], ROOT)


def load(root, name):
    """The tree's own benches/macro.py, its decks written under build/speed/NAME."""
    os.environ["SIGNOFF_DIR"] = str(ROOT / "build" / "speed" / name)
    spec = importlib.util.spec_from_file_location(f"macro_{name}", root / "benches" / "macro.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


runs = []
for name, root in (("this", ROOT), ("reference", tree)):
    m = load(root, name)
    corner = m.Corner(name)
    include = m.prelude(corner)
    slope = m.LSB / 4 / m.PERIOD
    tstop = m.T0 + periods * m.PERIOD + 4e-9
    start = (30 - 31.5) * m.LSB
    text = m.deck(corner, include, [(0, start), (tstop, start + slope * tstop)], tstop, (3, 3))
    folder = corner.folder / "seg0"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(text)
    for model in corner.folder.glob("*.vvp"):
        (folder / model.name).unlink(missing_ok=True)
        (folder / model.name).symlink_to(model.resolve())
    runs.append((name, m, corner, folder, tstop))

procs = []
for name, m, corner, folder, _ in runs:
    log = open(folder / "run.log", "w")
    env = os.environ | {"SPICE_USERINIT_DIR": str(corner.folder)}
    procs.append(subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log,
                                  stderr=subprocess.STDOUT))
wall = time.monotonic()
cpu = {}
for proc, (name, *_rest) in zip(procs, runs):
    _, status, usage = os.wait4(proc.pid, 0)
    cpu[name] = usage.ru_utime + usage.ru_stime
    if status:
        die(f"the {name} simulation failed (status {status}); see its run.log")
print(f"wall_s = {time.monotonic() - wall:.1f}")
for name, m, corner, folder, tstop in runs:
    text = (folder / "run.log").read_text(errors="replace")
    if "@@FINISHED" not in text or "Timestep too small" in text:
        die(f"the {name} simulation did not finish; see {folder / 'run.log'}")
    codes = [r["code"] for r in m.Wave(folder, corner.vdd).conversions()]
    if not codes:
        die(f"the {name} simulation converted nothing")
    print(f"{name}_cpu_s_per_period = {cpu[name] / (tstop / m.PERIOD):.3g}")
    print(f"{name}_codes = {' '.join(map(str, codes))}")
print(f"cpu_ratio = {cpu['this'] / cpu['reference']:.3f}")
print(f"reference_commit = {sh(['git', 'rev-parse', '--short', ref], ROOT).strip()}")
sh(["git", "worktree", "remove", "--force", str(tree)], ROOT)

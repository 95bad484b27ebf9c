"""Monwin macro benches: stimulus, segmented ngspice runs and measurement on the circuit's own nodes."""
import atexit
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LSB = 0.0125
PERIOD = 8e-9
T0 = 1e-9           # first rise of clk
WARMUP = 3          # conversions discarded at the start of each segment
APERTURE = 2.75e-9  # nominal clk -> clk_u at tt: t_rf 0.20 + t_d 2.54 ns (clkgen bench); places levels and ramps


def fail(message):
    print(f"bench error: {message}", file=sys.stderr)
    sys.exit(1)


SPEED = {"start": time.monotonic(), "periods": 0.0}


def children_cpu():
    """CPU seconds of every simulator this bench has run and waited for (ngspice, the procedure)."""
    use = resource.getrusage(resource.RUSAGE_CHILDREN)
    return use.ru_utime + use.ru_stime


def _speed():
    """The bench's own cost (DR-11): wall minutes, and CPU seconds per simulated 8 ns period of the
    whole macro (every ngspice run of the bench, the trim procedure's sessions included)."""
    print(f"bench_minutes = {(time.monotonic() - SPEED['start']) / 60:.3g}")
    print(f"cpu_minutes = {children_cpu() / 60:.3g}")
    if SPEED["periods"]:
        print(f"cpu_s_per_period = {children_cpu() / SPEED['periods']:.3g}")
        print(f"simulated_periods = {SPEED['periods']:.4g}")


class Corner:
    """The corner this run is for: sign-off's environment, or typical when run by hand."""

    def __init__(self, name):
        atexit.register(_speed)
        self.vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
        self.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
        folder = os.environ.get("SIGNOFF_DIR") or str(ROOT / "build" / "bench" / name)
        self.folder = Path(folder)
        self.folder.mkdir(parents=True, exist_ok=True)
        self.name = os.environ.get("SIGNOFF_CORNER", "tt")


def tcl(args, folder):
    """Runs a Tcl entry point of the project; its failure is this bench's failure."""
    try:
        done = subprocess.run(["tclsh", *map(str, args)], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError:
        fail("tclsh is not installed")
    if done.returncode:
        fail(f"{' '.join(map(str, args))} failed: {done.stderr.strip() or done.stdout.strip()}")
    return done.stdout


def _backend_max_step():
    """The largest time step, from the trim procedure's ngspice back end, so that the benches' decks and
    the procedure's sessions keep one bound (its reason stands there)."""
    script = ROOT / "procedure" / "ngspice_backend.tcl"
    try:
        done = subprocess.run(["tclsh"], input=f"source {{{script}}}\nputs $::monwin::ngspice::max_step\n",
                              capture_output=True, text=True)
    except FileNotFoundError:
        fail("tclsh is not installed")
    try:
        value = float(done.stdout.strip())
    except ValueError:
        value = 0.0
    if done.returncode or not value > 0:
        fail(f"no max_step from {script}: {done.stderr.strip() or done.stdout.strip()}")
    return value


MAX_STEP = _backend_max_step()   # largest time step (procedure/ngspice_backend.tcl gives the reason)
AT_ONCE = os.environ.get("MONWIN_SEGMENTS", "4")  # segments run side by side (make test: 2)
if not AT_ONCE.isdigit() or int(AT_ONCE) < 1:
    fail(f"MONWIN_SEGMENTS must be a whole number of at least 1, not {AT_ONCE!r}")
AT_ONCE = int(AT_ONCE)


def trim_words(corner):
    """The words that the production procedure finds at 1.2 V and 27 C of this corner's process, from a
    search run by this bench in its own folder (benches share no results)."""
    folder = corner.folder / "trim_search"
    folder.mkdir(exist_ok=True)
    out = tcl([ROOT / "procedure" / "trim.tcl", "--no-report"], folder)
    words = dict(line.split(" = ", 1) for line in out.splitlines() if " = " in line)
    try:
        lo, hi = int(words["trim_lo"]), int(words["trim_hi"])
        SPEED["periods"] += float(words["simulated_periods"])
    except (KeyError, ValueError):
        fail(f"the trim procedure printed no words: {out!r}")
    return lo, hi


def prelude(corner, vdd=None, temp=None, folder=None):
    folder = folder or corner.folder
    out = tcl([ROOT / "procedure" / "ngspice_backend.tcl", "prelude", folder,
               vdd or corner.vdd, corner.temp if temp is None else temp], folder)
    return out.strip().splitlines()[-1]


def pwl(points):
    return "pwl(" + " ".join(f"{t:.6g} {v:.6g}" for t, v in points) + ")"


SAVED = (["clk_u", "clk_rf"] + [f"en{g}" for g in range(8)] + [f"hi{g}" for g in range(8)]
         + [f"clkg{g}" for g in range(8)] + [f"w{j}" for j in range(8)] + [f"t{k}" for k in range(1, 64)]
         + ["a28", "b36", "a36", "b28"])  # middle edge taps (DR-10: disturbance at clk_u)
TOP = ["vinp", "vinn", "ip", "in"] + [f"d{b}" for b in range(6)]  # the pins and the ideal sources


def start_state(corner, vin, allon):
    """.ic of the eight window latches and the allon flop in the state that a steady input vin and mode
    set (W_j: T_(8j-4) <= vin < T_(8j+12)), so that the operating point has the groups enabled that the first
    conversions keep: a start with every group on kicks vbn as the first strobe turns four groups off."""
    code = math.floor(vin / LSB + 32)
    sets = [(j == 0 or code >= 8 * j - 4) and (j == 7 or code < 8 * j + 12) for j in range(8)]
    on, off = f"{corner.vdd:g}", "0"
    latches = [f"v(xdut.w{j})={on if s else off} v(xdut.xw{j}.qb)={off if s else on}" for j, s in enumerate(sets)]
    flop = f"v(xdut.allon_s)={on if allon else off} v(xdut.allon_sn)={off if allon else on}"
    return ".ic " + " ".join(latches + [flop])


def deck(corner, include, vin_points, tstop, words, allon_points=None, extra="", vcm=0.75, period=PERIOD):
    """A deck of the whole macro: differential input vin_points through 50 ohm on each side."""
    lo, hi = words
    bits = lambda word, n: corner.vdd * ((word >> n) & 1)
    allon = pwl(allon_points) if allon_points else "0"
    vp = [(t, vcm + v / 2) for t, v in vin_points]
    vn = [(t, vcm - v / 2) for t, v in vin_points]
    saves = " ".join(f"v(xdut.{n})" for n in SAVED) + " " + " ".join(f"v({n})" for n in TOP)
    lines = [
        "* Monwin macro bench segment (benches/macro.py)",
        f'.include "{include}"',
        f'.include "{Path(include).parent / "bias_start.inc"}"',  # the bias lines' working point (ngspice_backend.tcl)
        "vdd vdd 0 {vdd}",
        "vrp refp 0 0.95",
        "vrn refn 0 0.55",
        "ib vdd ibias 20u",
        f"vclk clk 0 pulse(0 {{vdd}} {T0:g} 50p 50p {period / 2 - 50e-12:.6g} {period:.6g})",
        f"vip ip 0 {pwl(vp)}",
        f"vin in 0 {pwl(vn)}",
        "rsp ip vinp 50",
        "rsn in vinn 50",
        *[f"vtl{n} tl{n} 0 {bits(lo, n):g}" for n in range(4)],
        *[f"vth{n} th{n} 0 {bits(hi, n):g}" for n in range(4)],
        f"val allon 0 {allon}",
        "xdut vinp vinn refp refn ibias clk tl3 tl2 tl1 tl0 th3 th2 th1 th0 allon d5 d4 d3 d2 d1 d0 vdd 0 monwin",
        start_state(corner, vin_points[0][1], bool(allon_points) and allon_points[0][1] > corner.vdd / 2),
        extra,
        f".save {saves} i(vdd) i(vrp) i(vrn) i(ib)",
        f".tran 0.1n {tstop:.6g} 0 {MAX_STEP:g}",
        ".control",
        "set num_threads=1",
        "run",
        f"wrdata wave.txt {saves} i(vdd) i(vrp) i(vrn)",
        "echo @@FINISHED",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run_segments(corner, decks, prefix="seg"):
    """Runs each deck in its own folder, AT_ONCE side by side (one thread each); returns their folders."""
    folders, procs, running = [], [], []
    for n, text in enumerate(decks):
        while len(running) >= AT_ONCE:
            done = next((p for p in running if p.poll() is not None), None)
            if done is None:
                time.sleep(1)
            else:
                running.remove(done)
        folder = corner.folder / f"{prefix}{n}"
        folder.mkdir(exist_ok=True)
        (folder / "run.sp").write_text(text)
        for model in corner.folder.glob("*.vvp"):  # the encoder's image, named relative to the deck
            (folder / model.name).unlink(missing_ok=True)
            (folder / model.name).symlink_to(model.resolve())
        log = open(folder / "run.log", "w")
        env = os.environ | {"SPICE_USERINIT_DIR": os.environ.get("SPICE_USERINIT_DIR", str(corner.folder))}
        proc = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log, stderr=subprocess.STDOUT)
        procs.append((proc, log))
        running.append(proc)
        folders.append(folder)
    for proc, log in procs:
        proc.wait()
        log.close()
    for text in decks:
        stop = re.search(r"^\.tran \S+ (\S+)", text, re.M)
        SPEED["periods"] += float(stop[1]) / PERIOD if stop else 0
    for folder, (proc, _) in zip(folders, procs):
        text = (folder / "run.log").read_text(errors="replace")
        bad = [line for line in text.splitlines()
               if any(word in line for word in ("Error", "ERROR", "error:", "Timestep too small", "aborted", "Fatal"))]
        if proc.returncode or bad or "@@FINISHED" not in text or not (folder / "wave.txt").exists():
            fail(f"simulation in {folder} failed: {(bad or text.splitlines()[-3:])[:3]}")
    return folders


class Wave:
    """The saved vectors of one segment (wrdata: a time column before each vector)."""

    def __init__(self, folder, vdd):
        data = np.loadtxt(folder / "wave.txt")
        names = [f"xdut.{n}" for n in SAVED] + TOP + ["i_vdd", "i_vrp", "i_vrn"]
        if data.ndim != 2 or data.shape[1] != 2 * len(names):
            fail(f"{folder}/wave.txt has {data.shape} columns, expected {2 * len(names)}")
        self.t = data[:, 0]
        self.v = {name: data[:, 2 * i + 1] for i, name in enumerate(names)}
        self.vdd = vdd
        self.half = vdd / 2

    def at(self, name, when):
        return np.interp(when, self.t, self.v[name])

    def rises(self, name):
        x = self.v[name] > self.half
        idx = np.nonzero(~x[:-1] & x[1:])[0]
        return self._cross(name, idx)

    def edges(self, name):
        x = self.v[name] > self.half
        idx = np.nonzero(x[:-1] != x[1:])[0]
        return self._cross(name, idx)

    def _cross(self, name, idx):
        y, t = self.v[name], self.t
        return t[idx] + (self.half - y[idx]) * (t[idx + 1] - t[idx]) / (y[idx + 1] - y[idx])

    def conversions(self):
        """One record per conversion after the warm-up: sampling instant, code, the therm bits the
        encoder took, and each group's enable and force level at the unit-latch instant."""
        strobes = self.rises("xdut.clk_u")
        captures = self.rises("xdut.clk_rf")
        records = []
        for n, ts in enumerate(strobes):
            later = captures[captures > ts]
            if n < WARMUP or len(later) == 0 or later[0] + 3e-9 > self.t[-1]:
                continue
            tc = later[0]
            code = sum(int(self.at(f"d{b}", tc + 3e-9) > self.half) << b for b in range(6))
            therm = [int(self.at(f"xdut.t{k}", tc - 20e-12) > self.half) for k in range(1, 64)]
            en = [int(self.at(f"xdut.en{g}", ts) > self.half) for g in range(8)]
            hi = [int(self.at(f"xdut.hi{g}", ts) > self.half) for g in range(8)]
            records.append(dict(n=n, ts=ts, tc=tc, code=code, therm=therm, en=en, hi=hi))
        return records

    def window_changes(self, start):
        """Window edges beyond the first one after each range-finder strobe, from `start` on."""
        strobes = self.rises("xdut.clk_rf")
        extra = 0
        for j in range(8):
            edges = self.edges(f"xdut.w{j}")
            edges = edges[edges >= start]
            slot = np.searchsorted(strobes, edges, side="right")
            _, counts = np.unique(slot, return_counts=True)
            extra += int(np.sum(counts - 1))
        return extra


def group(k):
    return k // 8


def deselected_errors(record):
    """Invariant 1: deselected comparators whose bit, as the encoder takes it, is not the forced level."""
    return sum(1 for k in range(1, 64)
               if not record["en"][group(k)] and record["therm"][k - 1] != record["hi"][group(k)])


def span(record, code):
    """Codes by which the enabled comparators reach beyond the input code, below and above."""
    enabled = [k for k in range(1, 64) if record["en"][group(k)]]
    if not enabled:
        return 0, 0
    below = 63 if min(enabled) == 1 else code - min(enabled)
    above = 63 if max(enabled) == 63 else max(enabled) - code
    return below, above


def show(name, value):
    print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")

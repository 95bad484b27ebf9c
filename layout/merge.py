"""Merges the fingers in Magic's flat netlist: merge.py FLAT.spice SCHEMATIC.spice CELL OUT.spice"""
import re
import sys
from collections import OrderedDict

# A device's fingers become one instance with m, not ng: the kit's model divides the outer
# fringe (cfrw) by ng. Junctions: a finger's mean, as PSP multiplies them by m. Mismatch: the kit's
# sigma goes with m*w*l, the whole area. pre_layout=0, as in sign-off's own extraction: the kit's
# default (1) lengthens the overlap (lov, dlq) for a schematic without layout.

MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
JUNCTION = ("ad", "as", "pd", "ps")
UNIT = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def fail(text):
    sys.exit(f"merge.py: {text}")


def num(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([afpnum]?)", text)
    if not match:
        fail(f"cannot read the value {text!r}")
    return float(match.group(1)) * UNIT[match.group(2)]


def cards(path):
    """SPICE cards with their continuation lines joined."""
    out = []
    for raw in open(path):
        raw = raw.rstrip("\n")
        if raw.startswith("+"):
            if not out:
                fail(f"{path}: continuation before any card")
            out[-1] += " " + raw[1:].strip()
        else:
            out.append(raw)
    return out


if len(sys.argv) != 5:
    fail("usage: merge.py FLAT.spice SCHEMATIC.spice CELL OUT.spice")
flat_path, sch_path, cell, out_path = sys.argv[1:]

# the schematic's port order, which the benches instantiate
ports = None
for card in cards(sch_path):
    words = card.split()
    if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
        ports = words[2:]
if not ports:
    fail(f"{sch_path}: no .subckt {cell}")

body, head = [], None
for card in cards(flat_path):
    words = card.split()
    if words and words[0].lower() == ".subckt" and words[1] == cell:
        head = words[2:]
    elif words and words[0].lower() == ".ends":
        break
    elif head is not None and words and not card.startswith("*"):
        body.append(words)
if head is None:
    fail(f"{flat_path}: no .subckt {cell}")
for port in ports:
    if port not in head:
        fail(f"{flat_path}: the schematic's port {port} is no port of the extraction")

devices, order, caps, dropped = OrderedDict(), [], [], 0
used = set(ports)
for words in body:
    kind = words[0][0].upper()
    if kind == "C":
        caps.append(words)
        continue
    if kind != "X":
        fail(f"unexpected card {' '.join(words)!r}")
    nets = [w for w in words[1:] if "=" not in w]
    params = OrderedDict(w.split("=", 1) for w in words[1:] if "=" in w)
    model = nets.pop()
    if len(set(nets)) == 1:
        dropped += 1  # a dummy: every terminal on one net
        continue
    used.update(nets)
    if model in MOS:
        d, g, s, b = nets
        params["pre_layout"] = "0"
        rest = tuple((k, v) for k, v in params.items() if k not in JUNCTION + ("m",))
        key = (model, g, b, frozenset((d, s)), rest)
        if key not in devices:
            devices[key] = []
            order.append(key)
        devices[key].append((d, s, params))
    else:
        order.append((words, None))

if not devices:
    fail(f"{flat_path}: no transistors extracted")

with open(out_path, "w") as f:
    f.write(f"* {cell}: Magic's extraction (capacitance only), fingers merged, dummies dropped\n")
    f.write(f".subckt {cell} {' '.join(ports)}\n")
    n = 0
    for key in order:
        if key[1] is None:
            f.write(" ".join(key[0]) + "\n")
            continue
        model, g, b, _, rest = key
        fingers = devices[key]
        d, s, _ = fingers[0]
        m = sum(num(p.get("m", "1")) for _, _, p in fingers)
        tot = dict.fromkeys(JUNCTION, 0.0)
        for fd, fs, p in fingers:
            mf = num(p.get("m", "1"))
            for k in JUNCTION:
                if fd != d:  # this finger reads drain and source the other way round
                    k2 = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}[k]
                else:
                    k2 = k
                tot[k] += mf * num(p.get(k2, "0"))
        junc = " ".join(f"{k}={tot[k] / m:.6g}" for k in JUNCTION)
        geo = " ".join(f"{k}={v}" for k, v in rest)
        f.write(f"XM{n} {d} {g} {s} {b} {model} {geo} m={m:g} {junc}\n")
        n += 1
    # Magic lists the capacitors in no fixed order: sorted, each build writes the same netlist
    for i, words in enumerate(sorted(caps, key=lambda c: sorted(c[1:3]))):
        f.write(f"C{i} {' '.join(words[1:])}\n")
    # nets on capacitors alone (floating metal) leak to ground, or the operating point is singular
    floating = sorted({w for c in caps for w in c[1:3] if w not in used and w != "0"})
    for i, net in enumerate(floating):
        f.write(f"Rfloat{i} {net} 0 1e15\n")
    f.write(f".ends {cell}\n")
print(f"{out_path}: {n} devices from their fingers, {dropped} dummies dropped, {len(floating)} floating nets")

"""Writes the README's results table from a sign-off run: python3 tools/results.py RUN_LABEL [OUT_FOLDER]."""
import json
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def costs(out):
    """Rows of (bench, corner, minutes, CPU minutes, CPU seconds a period, periods) from the command benches' logs."""
    rows = []
    for log in sorted((out / "spec").glob("*/*/command.log")):
        text = log.read_text(errors="replace")
        found = dict(re.findall(r"(?m)^(bench_minutes|cpu_minutes|cpu_s_per_period|simulated_periods) = (\S+)$", text))
        if "bench_minutes" in found:
            rows.append((log.parent.parent.name, log.parent.name, found["bench_minutes"], found.get("cpu_minutes", ""),
                         found.get("cpu_s_per_period", ""), found.get("simulated_periods", "")))
    return rows


def main():
    if len(sys.argv) < 2:
        sys.exit("usage: python3 tools/results.py RUN_LABEL [OUT_FOLDER]")
    label = sys.argv[1]
    out = Path(sys.argv[2] if len(sys.argv) > 2 else ROOT / "build/signoff/monwin")
    table = out / "spec" / "table.md"
    report = out / "report.json"
    for path in (table, report):
        if not path.exists():
            sys.exit(f"results: {path} is missing; run the sign-off first")
    data = json.loads(report.read_text())
    rows = costs(out)
    lines = [f"Run: {label}. Verdict: {data.get('verdict', '?')}. Rows as sign-off printed them (spec/table.md);",
             "'on the schematic' means the drawn core is not in yet (signoff/pending).", "",
             table.read_text().strip(), "",
             f"Cost of the macro benches in the same run (DR-11): wall minutes of each bench run, its ngspice CPU",
             "minutes, and CPU seconds per simulated 8 ns period over its segments (with other benches beside it).", "",
             "| bench | corner | minutes | CPU minutes | CPU s a period | simulated periods |", "|---|---|---|---|---|---|",
             *[f"| {b} | {c} | {m} | {u} | {p} | {n} |" for b, c, m, u, p, n in rows], "",
             f"CPU minutes of these benches together: {sum(float(u) for *_, u, _, _ in rows if u):.0f}.", ""]
    text = (ROOT / "README.md").read_text()
    new, count = re.subn(r"(<!-- results:begin[^>]*-->\n).*?(<!-- results:end -->)",
                         lambda m: m[1] + "\n".join(lines) + "\n" + m[2], text, flags=re.S)
    if count != 1:
        sys.exit("results: README.md has no results markers")
    (ROOT / "README.md").write_text(new)
    print(f"README.md: results of {label}")


if __name__ == "__main__":
    main()

"""Prints the closing count of a sign-off run from its report.json:
'NAME: N passed, M failed, K skipped' (NAME is the run's folder: monwin, cmp_array), where skipped counts the items that are open (on
signoff/pending, with their reasons) or not applicable. Exits 1 if the report is missing."""
import json
import sys
from pathlib import Path

path = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/monwin/report.json")
if not path.exists():
    sys.exit(f"summary: {path} is missing")
report = json.loads(path.read_text())
counts = {"pass": 0, "fail": 0, "other": 0}
for check in report.get("checks", {}).values():
    for item in check.get("items", []):
        status = item.get("status", "")
        counts[status if status in ("pass", "fail") else "other"] += 1
print(f"verdict {report.get('verdict')}: open items are in signoff/pending")
print(f"{path.parent.name}: {counts['pass']} passed, {counts['fail']} failed, {counts['other']} skipped")

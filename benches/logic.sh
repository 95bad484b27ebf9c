#!/usr/bin/env bash
# Monwin logic bench (command bench, no corners): the encoder's self-checking SystemVerilog bench
# rtl/encoder_tb.sv on rtl/encoder.sv under Icarus Verilog. Prints the bench's figures,
#   failures = N    cases that broke a check (0 passes)
#   cases = M       cases checked
# and exits non-zero only when it could not produce them: a tool missing, compilation failed, or
# the bench printed no `failures =` line. The compiled image goes to a temporary folder.
set -u

cd "$(dirname "$0")/.." || { echo "logic: cannot enter the project root" >&2; exit 2; }

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null 2>&1 || {
        echo "logic: $tool (Icarus Verilog) not found on PATH" >&2; exit 2; }
done

work=$(mktemp -d) || { echo "logic: cannot make a temporary folder" >&2; exit 2; }
trap 'rm -rf "$work"' EXIT

if ! iverilog -g2012 -Wall -s encoder_tb -o "$work/encoder_tb.vvp" \
        rtl/encoder.sv rtl/encoder_tb.sv > "$work/compile.log" 2>&1; then
    cat "$work/compile.log" >&2
    echo "logic: compilation of rtl/encoder.sv and rtl/encoder_tb.sv failed" >&2
    exit 3
fi

vvp -n "$work/encoder_tb.vvp" > "$work/run.log" 2>&1
status=$?

# Per-category lines and the first failures, for the log; then the figures.
grep -E '^  |^FAIL' "$work/run.log"
if ! grep -qE '^failures = [0-9]+$' "$work/run.log"; then
    tail -20 "$work/run.log" >&2
    echo "logic: the bench printed no 'failures =' line (vvp exit status $status)" >&2
    exit 4
fi
grep -E '^(failures|cases) = [0-9]+$' "$work/run.log"
exit 0

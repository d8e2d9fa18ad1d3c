#!/usr/bin/env bash
# The engine's self-checking bench in Icarus; prints failures = N and unknown_outputs = N.
# Works in $SIGNOFF_DIR when signoff runs it, else in build/selftest.
set -uo pipefail
root=$(cd "$(dirname "$0")/../.." && pwd)
work=${SIGNOFF_DIR:-$root/build/selftest}
fail() { echo "selftest: $*" >&2; exit 1; }

command -v iverilog >/dev/null || fail "iverilog missing"
command -v vvp >/dev/null || fail "vvp missing"
mkdir -p "$work" || fail "cannot make $work"
iverilog -g2012 -o "$work/selftest.vvp" "$root/rtl/arow_bist.sv" "$root/rtl/tb/arow_model.sv" \
  "$root/rtl/tb/arow_bist_tb.sv" > "$work/compile.log" 2>&1 \
  || { cat "$work/compile.log" >&2; fail "compilation failed"; }
vvp -n "$work/selftest.vvp" > "$work/selftest.log" 2>&1 \
  || { cat "$work/selftest.log" >&2; fail "simulation failed"; }
grep -E '^(reset test|case) ' "$work/selftest.log"
f=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/selftest.log")
u=$(sed -n 's/^unknown_outputs = \([0-9][0-9]*\)$/\1/p' "$work/selftest.log")
[ -n "$f" ] || fail "no failure count in the log"
[ -n "$u" ] || fail "no unknown-output count in the log"
grep -q '^\$finish\|finish called' "$work/selftest.log" || fail "the bench did not finish"
echo "failures = $f"
echo "unknown_outputs = $u"

#!/bin/sh
# Logic bench: compiles rtl/quench_timer.sv with tb/quench_timer_tb.sv in
# Icarus and runs it. Run from the project root. Prints the bench's one line
# "failures = N" and exits 0 when the bench ran; a compile error, a crash,
# a $fatal (bench could not run) or a missing/duplicated verdict prints no
# failures line and exits non-zero.
set -u
out=${LOGIC_BUILD:-build/tb}
mkdir -p "$out" || exit 2
log="$out/quench_timer_tb.log"

if ! iverilog -g2012 -Wall -o "$out/quench_timer_tb.vvp" \
        tb/quench_timer_tb.sv rtl/quench_timer.sv >"$out/compile.log" 2>&1; then
    cat "$out/compile.log" >&2
    echo "logic bench: compile failed" >&2
    exit 1
fi

vvp -n "$out/quench_timer_tb.vvp" ${SEED:++seed=$SEED} >"$log" 2>&1
rc=$?
# the bench's own lines, minus the verdict, for the reader
grep -v '^failures = ' "$log" | grep -v 'finish called' >&2
n=$(grep -c '^failures = [0-9][0-9]*$' "$log")
if [ "$rc" -ne 0 ] || [ "$n" -ne 1 ]; then
    echo "logic bench: no verdict (vvp exit $rc, $n verdict lines)" >&2
    exit 1
fi
grep '^failures = [0-9][0-9]*$' "$log"
exit 0

#!/bin/sh
# Gate-level run of the logic bench: the routed quench_timer from the stock
# flow (flow/run.sh) with the delays OpenSTA wrote from the routed design
# and its SPEF at the slow corner (sky130_fd_sc_hd__ss_100C_1v60), in
# Icarus with the kit's sky130_fd_sc_hd Verilog cell models (timing views,
# not -DFUNCTIONAL), driven by tb/quench_timer_tb.sv under -DGATESIM.
# Run from the project root after flow/run.sh (make flow). Prints the
# bench's one line "failures = N" and exits 0 when the bench ran; a missing
# netlist or SDF, a compile error, an SDF error or an SDF warning other than
# the expected one, a crash, a $fatal or a missing/duplicated verdict prints
# no failures line and exits non-zero.
#
# What Icarus annotates (iverilog -gspecify -ginterconnect, vvp's
# $sdf_annotate): every IOPATH (cell delay: rise and fall, edge-matched;
# the (min::max) triples are read at max with -T max, the late value at
# this corner), and every INTERCONNECT (OpenSTA writes the routed wires'
# delays there, separately from the cells' IOPATH values; with
# -ginterconnect they become port-to-port delays). What it leaves out:
# the TIMINGCHECK section (setup, hold, recovery, removal, width: Icarus
# warns "TIMINGCHECK not supported", and the cells' $setuphold delayed
# signals become plain copies), so no violation sets a flop to X; and
# the 5 % derate of flow/constraint.sdc, which OpenSTA applies in its own
# analysis but does not write into the SDF. Timing is signed off by STA
# (flow/sta.tcl); this run checks function with real, annotated delays.
#
# The routed netlist writes the output port force unescaped (a Verilog
# keyword). The run-time copy writes it as the escaped identifier \force,
# the same port name the RTL declares and the SDF names, so the bench
# connects it by name (.\force) in both modes; the flow's output is never
# edited in place.
set -u
: "${PDK_ROOT:=/opt/pdk}"
res=${GATESIM_RESULTS:-build/flow/results/sky130hd/quench_timer/base}
sdf=${GATESIM_SDF:-build/flow/sdf/quench_timer_ss_100C_1v60.sdf}
out=${GATESIM_BUILD:-build/gatesim}
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
log="$out/quench_timer_gl.log"

for f in "$res/6_final.v" "$sdf" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
    [ -s "$f" ] || { echo "gatesim: missing $f (run flow/run.sh first)" >&2; exit 1; }
done
mkdir -p "$out" || exit 2

# force -> \force (not inside another name, not already escaped)
sed -E 's/(^|[^\\A-Za-z0-9_$])force([^A-Za-z0-9_$]|$)/\1\\force \2/g' \
    "$res/6_final.v" >"$out/quench_timer_gl.v" || exit 2
if ! grep -q '^ *output \\force ;' "$out/quench_timer_gl.v" ||
   grep -E '(^|[^\\A-Za-z0-9_$])force([^A-Za-z0-9_$]|$)' "$out/quench_timer_gl.v" >/dev/null; then
    echo "gatesim: the port force was not found or not escaped in the netlist copy" >&2
    exit 1
fi

# -s: the library holds every cell; only the bench is elaborated as a root
# (some unused cells' timing views do not elaborate on their own).
if ! iverilog -g2012 -gspecify -ginterconnect -T max -DGATESIM -s quench_timer_tb \
        -o "$out/quench_timer_gl.vvp" tb/quench_timer_tb.sv \
        "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$out/quench_timer_gl.v" \
        >"$out/compile.log" 2>&1; then
    cat "$out/compile.log" >&2
    echo "gatesim: compile failed" >&2
    exit 1
fi
# the only warnings allowed are the unsupported timing checks (see above)
if grep -i 'warning\|error' "$out/compile.log" | grep -v 'Timing checks are not supported' >&2; then
    echo "gatesim: unexpected compile warnings" >&2
    exit 1
fi

vvp -n "$out/quench_timer_gl.vvp" +sdf="$sdf" ${SEED:++seed=$SEED} >"$log" 2>&1
rc=$?
# SDF: every IOPATH and INTERCONNECT must annotate; only TIMINGCHECK may be skipped
nsdf=$(grep -c '^SDF ' "$log")
ntc=$(grep -c '^SDF WARNING: .*TIMINGCHECK not supported\.$' "$log")
if [ "$nsdf" -ne "$ntc" ]; then
    grep '^SDF ' "$log" | grep -v 'TIMINGCHECK not supported' | head -20 >&2
    echo "gatesim: SDF annotation incomplete" >&2
    exit 1
fi
# the bench's own lines, minus the verdict and the SDF notes, for the reader
grep -v '^failures = ' "$log" | grep -v 'finish called' | grep -v '^SDF ' >&2
n=$(grep -c '^failures = [0-9][0-9]*$' "$log")
if [ "$rc" -ne 0 ] || [ "$n" -ne 1 ]; then
    echo "gatesim: no verdict (vvp exit $rc, $n verdict lines)" >&2
    exit 1
fi
grep '^failures = [0-9][0-9]*$' "$log"
exit 0

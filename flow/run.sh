#!/bin/sh
# Stock ORFS flow for rtl/quench_timer.sv on sky130hd, then STA of the
# routed design at the slow and the fast corner (one corner loaded at a
# time, 5 % derate from flow/constraint.sdc, extracted SPEF); the slow
# STA also writes the routed design's SDF, and the logic bench then runs on
# the routed netlist with those delays (tb/run_gatesim.sh). Run from the
# project root. Prints:
#   violations = N      route DRC + antenna nets + KLayout DRC + max slew/cap
#   slack_slow_ns = X   worst of setup and hold slack, ss 100 C 1.60 V
#   slack_fast_ns = Y   worst of setup and hold slack, ff -40 C 1.95 V
#   gatesim_failures = Z  the logic bench's failures on the routed netlist
#                         with SDF delays at ss 100 C 1.60 V (Icarus)
# Exits non-zero (and prints no figure) if any step fails.
set -u
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:=/opt/pdk}"
work=build/flow
mk="make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=$work NUM_CORES=${NUM_CORES:-2}"
res=$work/results/sky130hd/quench_timer/base
rep=$work/reports/sky130hd/quench_timer/base
logs=$work/logs/sky130hd/quench_timer/base
libdir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

rm -rf "$work"
mkdir -p "$work"
if ! $mk >"$work/flow.log" 2>&1; then
    tail -30 "$work/flow.log" >&2; echo "flow: ORFS failed" >&2; exit 1
fi
if ! $mk drc >"$work/drc.log" 2>&1; then
    tail -30 "$work/drc.log" >&2; echo "flow: KLayout DRC failed" >&2; exit 1
fi

# STA with the checks at the slow and fast corners; SDFs at those and at the
# libraries of the front end's other corners (tt 25 C 1.80 V; ss -40 C
# 1.60 V; ff 100 C 1.95 V), for the benches' timer delays
sdfdir=$work/sdf
sdf=$sdfdir/quench_timer_ss_100C_1v60.sdf
mkdir -p "$sdfdir"
for c in slow fast tt ss_n40C_1v60 ff_100C_1v95; do
    case $c in
        slow) libname=ss_100C_1v60 ;;
        fast) libname=ff_n40C_1v95 ;;
        tt)   libname=tt_025C_1v80 ;;
        *)    libname=$c ;;
    esac
    lib=$libdir/sky130_fd_sc_hd__$libname.lib
    RESULTS=$res LIB=$lib CORNER=$c SDF=$sdfdir/quench_timer_$libname.sdf \
        openroad -exit -no_init -no_splash flow/sta.tcl >"$work/sta_$c.log" 2>&1
    grep -q "^sta $c " "$work/sta_$c.log" && grep -q "^sdf $c " "$work/sta_$c.log" &&
        [ -s "$sdfdir/quench_timer_$libname.sdf" ] || {
        tail -20 "$work/sta_$c.log" >&2; echo "flow: STA or SDF failed at $c" >&2; exit 1; }
done

# gate-level run of the logic bench on the routed netlist (its lines in
# $work/gatesim.log)
GATESIM_RESULTS=$res GATESIM_SDF=$sdf GATESIM_BUILD=$work/gatesim \
    tb/run_gatesim.sh >"$work/gatesim.out" 2>"$work/gatesim.log"
gs_rc=$?
gs=$(sed -n 's/^failures = \([0-9][0-9]*\)$/\1/p' "$work/gatesim.out")
if [ "$gs_rc" -ne 0 ] || [ -z "$gs" ]; then
    tail -20 "$work/gatesim.log" >&2; echo "flow: gate-level run failed" >&2; exit 1
fi
grep '^ran: \|^gate-level: slowest' "$work/gatesim.log" >&2

# the routed timer's delays for the front end's benches ($work/timer_delay.spice)
set -- 
for libname in tt_025C_1v80 ss_n40C_1v60 ss_100C_1v60 ff_n40C_1v95 ff_100C_1v95; do
    set -- "$@" "$libname=$sdfdir/quench_timer_$libname.sdf"
done
flow/timer_delays.sh "$work" "$work/gatesim/quench_timer_gl.v" "$@" || {
    echo "flow: timer delays failed" >&2; exit 1; }

python3 - "$logs" "$rep" "$work" "$gs" <<'PY'
import json, re, sys
logs, rep, work, gatesim = sys.argv[1:5]
route = json.load(open(f"{logs}/5_2_route.json"))
drc_route = int(route["detailedroute__route__drc_errors"])
antenna = int(route.get("detailedroute__antenna__violating__nets", 0))
drc_kl = int(open(f"{rep}/6_drc_count.rpt").read().strip() or 0)
slack, drv = {}, 0
for c in ("slow", "fast"):
    m = re.search(rf"^sta {c} setup (\S+) hold (\S+) drv (\d+)", open(f"{work}/sta_{c}.log").read(), re.M)
    setup, hold = float(m.group(1)), float(m.group(2))
    slack[c] = min(setup, hold)
    drv += int(m.group(3))
    print(f"{c}: setup slack {setup:.3f} ns, hold slack {hold:.3f} ns", file=sys.stderr)
print(f"route drc {drc_route}, antenna nets {antenna}, klayout drc {drc_kl}, drv {drv}", file=sys.stderr)
print(f"violations = {drc_route + antenna + drc_kl + drv}")
print(f"slack_slow_ns = {slack['slow']:.3f}")
print(f"slack_fast_ns = {slack['fast']:.3f}")
print(f"gatesim_failures = {int(gatesim)}")
PY

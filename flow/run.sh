#!/bin/sh
# Stock ORFS flow for rtl/quench_timer.sv on sky130hd, then STA of the
# routed design at the slow and the fast corner (one corner loaded at a
# time, 5 % derate from flow/constraint.sdc, extracted SPEF). Run from the
# project root. Prints:
#   violations = N      route DRC + antenna nets + KLayout DRC + max slew/cap
#   slack_slow_ns = X   worst of setup and hold slack, ss 100 C 1.60 V
#   slack_fast_ns = Y   worst of setup and hold slack, ff -40 C 1.95 V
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

for c in slow fast; do
    if [ $c = slow ]; then lib=$libdir/sky130_fd_sc_hd__ss_100C_1v60.lib
    else lib=$libdir/sky130_fd_sc_hd__ff_n40C_1v95.lib; fi
    RESULTS=$res LIB=$lib CORNER=$c openroad -exit -no_init -no_splash flow/sta.tcl \
        >"$work/sta_$c.log" 2>&1
    grep -q "^sta $c " "$work/sta_$c.log" || {
        tail -20 "$work/sta_$c.log" >&2; echo "flow: STA failed at $c" >&2; exit 1; }
done

python3 - "$logs" "$rep" "$work" <<'PY'
import json, re, sys
logs, rep, work = sys.argv[1:4]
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
PY

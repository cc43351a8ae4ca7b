#!/bin/sh
# The routed timer's delays for the front end's benches, one per library
# corner: tb/timer_delay_tb.sv runs on the RTL and on the routed netlist
# with each SDF that flow/run.sh wrote, and flow/timer_delays.py turns the
# DOUT-to-REL latencies (and the sampling flop's setup time from each SDF)
# into the delay the benches give d_cosim's outputs. Run by flow/run.sh
# after the gate-level run (it reuses that run's netlist copy with the port
# force escaped). Arguments: the work folder, the netlist copy, then
# LIBNAME=SDF pairs. Writes WORK/timer_delay.spice; exits non-zero on any
# failed step.
set -u
work=$1; glv=$2; shift 2
: "${PDK_ROOT:=/opt/pdk}"
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
out=$work/timer_delay
mkdir -p "$out" || exit 2
[ -s "$glv" ] || { echo "timer_delays: missing $glv" >&2; exit 1; }

if ! iverilog -g2012 -s timer_delay_tb -o "$out/rtl.vvp" tb/timer_delay_tb.sv rtl/quench_timer.sv \
        >"$out/compile_rtl.log" 2>&1; then
    cat "$out/compile_rtl.log" >&2; echo "timer_delays: RTL compile failed" >&2; exit 1
fi
if ! iverilog -g2012 -gspecify -ginterconnect -T max -DGATESIM -s timer_delay_tb \
        -o "$out/gl.vvp" tb/timer_delay_tb.sv "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$glv" \
        >"$out/compile_gl.log" 2>&1; then
    cat "$out/compile_gl.log" >&2; echo "timer_delays: gate-level compile failed" >&2; exit 1
fi
vvp -n "$out/rtl.vvp" >"$out/rtl.log" 2>&1 || { tail -5 "$out/rtl.log" >&2; exit 1; }
args="--rtl $out/rtl.log"
for pair in "$@"; do
    lib=${pair%%=*}; sdf=${pair#*=}
    [ -s "$sdf" ] || { echo "timer_delays: missing $sdf" >&2; exit 1; }
    vvp -n "$out/gl.vvp" +sdf="$sdf" >"$out/gl_$lib.log" 2>&1 || { tail -5 "$out/gl_$lib.log" >&2; exit 1; }
    args="$args --gl $lib=$out/gl_$lib.log=$sdf"
done
python3 flow/timer_delays.py $args --out "$work/timer_delay.spice"

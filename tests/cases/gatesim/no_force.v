// Test input for tests/test_gatesim.py (written by the project): the
// netlist of rel_follows_det.v with its port force renamed rel_force,
// which the gate-level run must refuse.
module quench_timer (clk,
    det,
    rel_force,
    gate,
    rch,
    rel,
    rst_n,
    holdoff,
    reset);
 input clk;
 input det;
 output rel_force;
 input gate;
 output rch;
 output rel;
 input rst_n;
 input [3:0] holdoff;
 input [1:0] reset;

 wire hi;
 wire lo;

 sky130_fd_sc_hd__conb_1 tie (.HI(hi),
    .LO(lo));
 sky130_fd_sc_hd__buf_1 out_rel (.A(det),
    .X(rel));
 sky130_fd_sc_hd__buf_1 out_rch (.A(lo),
    .X(rch));
 sky130_fd_sc_hd__buf_1 \force$_buf_  (.A(lo),
    .X(rel_force));
endmodule

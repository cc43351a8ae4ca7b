// Test input for tests/test_gatesim.py (written by the project): a wrong
// quench_timer in the routed netlist's form (the port named force written
// unescaped, an instance named after it), from the kit's cells: rel follows
// det through a buffer, rch and force are tied low, whatever the inputs.
module quench_timer (clk,
    det,
    force,
    gate,
    rch,
    rel,
    rst_n,
    holdoff,
    reset);
 input clk;
 input det;
 output force;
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
    .X(force));
endmodule

// rch_fall_top: the hold-off timer with the rch_fall bench's window beside
// it, for benches/rch_fall.sp (bench only, never part of the IP). The timer
// is rtl/quench_timer.sv unchanged. tail_en opens when REL rises for photon
// 1's RESET and closes 7.5 ns after REL falls at its end, so that the
// deck's photon 2, fired a set time after REL's fall (RCH falls one cycle,
// 5 ns, after REL; the photon at most 5.65 ns after it), can land only in
// photon 1's RESET tail. The close lies between clock edges: at 10 ns it
// fell on the edge where photon 2's own REL rose at the fast corner, and
// the window stayed open (a photon after each later RESET). The outputs
// share d_cosim's delay, so tail_en keeps its place against the analog REL
// and RCH. Every wait has a bound (T_EDGE): a pixel that stops giving REL
// edges ends the scenario, and the post script finds the photon missing.
`timescale 1ns / 10ps

module rch_fall_top #(
    parameter real T_CLOSE = 7.5,   // tail_en closes this long after REL's fall (ns)
    parameter real T_EDGE = 80.0    // bound of any wait on REL (ns)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       gate,
    input  logic [3:0] holdoff,
    input  logic [1:0] reset,
    input  logic       det,
    output logic       rel,
    output logic       rch,
    output logic       frc,
    output logic       tail_en
);

  quench_timer u_timer (
      .clk(clk), .rst_n(rst_n), .gate(gate), .holdoff(holdoff), .reset(reset),
      .det(det), .rel(rel), .rch(rch), .\force (frc)
  );

  // wait for REL at level, at most T_EDGE ns (as in event_top.sv)
  integer gen = 0, tmo = 0;

  task wait_rel(input bit level, output bit seen);
    integer g;
    gen = gen + 1;
    g = gen;
    tmo <= #(T_EDGE) g;
    while (rel !== level && tmo != g) @(rel or tmo);
    seen = (rel === level);
  endtask

  bit seen;

  initial begin
    tail_en = 1'b0;
    // armed: gate high and the power-up RESET over (REL low)
    wait (rst_n === 1'b1 && gate === 1'b1);
    wait (rel === 1'b0);
    wait_rel(1'b1, seen);
    if (!seen) begin $display("rch_fall_top: no REL for photon 1"); $finish; end
    tail_en = 1'b1;
    wait_rel(1'b0, seen);
    if (!seen) begin $display("rch_fall_top: photon 1's RESET never ended"); $finish; end
    #(T_CLOSE) tail_en = 1'b0;
    $display("scenario_end_ns = %0.2f", $realtime);
  end

endmodule

// event_top: the hold-off timer with the event bench's photon scheduler
// beside it, for benches/event.sp (bench only, never part of the IP). The
// timer is rtl/quench_timer.sv unchanged; the scheduler places the two
// photons that land in RESET from the timer's own edges in this run, so
// that every corner and every circuit gets the same placements:
//   photon 2  in photon 1's RESET: ph2_en opens when REL rises for photon
//             1's RESET and closes when REL falls; benches/event.sp fires
//             the photon the instant the SPAD is back above breakdown
//             while ph2_en is high (the anode falling through V_EX as the
//             reset switch pulls it down), the earliest an avalanche can
//             start in a RESET;
//   photon 4  in RESET's tail: T_TAIL ns after REL falls at the end of
//             photon 3's RESET, while RCH is still high (RCH falls one
//             cycle after REL).
// Photons 1 and 3 land from the armed state at fixed times (the deck's PWL).
// REL's rises after the gate counted here: 1 photon 1's RESET, 2 photon
// 2's, 3 photon 3's. The outputs share d_cosim's delay, so ph2_en and ph4
// keep their places against the analog REL and RCH. Every wait has a bound
// (T_EDGE): a pixel that stops giving REL edges ends the scenario, and the
// post script finds the photons missing.
`timescale 1ns / 10ps

module event_top #(
    parameter real T_TAIL = 1.0,    // photon 4: ns after REL's fall (RCH high for 5 ns more)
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
    output logic       ph2_en,
    output logic       ph4
);

  quench_timer u_timer (
      .clk(clk), .rst_n(rst_n), .gate(gate), .holdoff(holdoff), .reset(reset),
      .det(det), .rel(rel), .rch(rch), .\force (frc)
  );

  // wait for REL at level, at most T_EDGE ns; seen = 1 if it came. The
  // bound is a nonblocking update of tmo scheduled ahead with this wait's
  // own number (as in lockup_top.sv: no fork, which broke vvp under d_cosim).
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
    ph2_en = 1'b0;
    ph4 = 1'b0;
    // armed: gate high and the power-up RESET over (REL low)
    wait (rst_n === 1'b1 && gate === 1'b1);
    wait (rel === 1'b0);
    // photon 1's RESET: photon 2 may fire while it lasts
    wait_rel(1'b1, seen);
    if (!seen) begin $display("event_top: no REL for photon 1"); $finish; end
    ph2_en = 1'b1;
    wait_rel(1'b0, seen);
    ph2_en = 1'b0;
    if (!seen) begin $display("event_top: photon 1's RESET never ended"); $finish; end
    // photon 2's RESET, then photon 3's
    wait_rel(1'b1, seen);
    if (!seen) begin $display("event_top: no REL for photon 2"); $finish; end
    wait_rel(1'b0, seen);
    if (!seen) begin $display("event_top: photon 2's RESET never ended"); $finish; end
    wait_rel(1'b1, seen);
    if (!seen) begin $display("event_top: no REL for photon 3"); $finish; end
    wait_rel(1'b0, seen);
    if (!seen) begin $display("event_top: photon 3's RESET never ended"); $finish; end
    // photon 4 in RESET's tail
    #(T_TAIL) ph4 = 1'b1;
    #0.5 ph4 = 1'b0;
    $display("scenario_end_ns = %0.2f", $realtime);
  end

endmodule

// lockup_top: the hold-off timer with the lock-up bench's scenario beside it
// (bench only, never part of the IP; design review of the drawn front end,
// H6). The timer is rtl/quench_timer.sv unchanged; the scenario drives its
// gate and codes, fires the photon pulses (0.5 ns) and marks the case under
// way on case_no, which benches/lockup_post.py reads to split the run.
//
// Hold-off code 2. For reset code 0 (cases 0-5), then code 3 (cases 6-11):
//   case 0 / 6   one armed photon (the reference); its RESET is timed here:
//                L = REL's rise to REL's fall, X = REL's fall to RCH's fall
//                (RCH's extra time, 0 when RCH falls with REL)
//   cases 1-5 / 7-11  an armed photon A, whose RESET opens at REL's rise;
//                a photon B in that RESET; an armed photon C after it:
//                1 / 7   B at REL's rise + T_AFTER (just after REL rises)
//                2 / 8   B at REL's rise + T_EARLY (early, the review's 2.7 ns)
//                3 / 9   B at REL's rise + L / 2 (the middle)
//                4 / 10  B at REL's rise + L - T_BEFORE (just before REL falls)
//                5 / 11  B at REL's fall + X / 2 (inside RCH's extra time; at
//                        REL's fall when RCH falls with it)
//   case 12      the end marker: the scenario is done
// Every photon waits on the timer's own edges in this run, never on a fixed
// time or a count of the timer's, so that a timer that changes RESET's
// length still gets the same placements. Every wait has a bound: a pixel
// that gives no DOUT for an armed photon (locked up) is released by the
// gate, as a user would (gate low T_GATE_OFF ns), and the scenario goes on
// with the next case. The photon pulses and REL share d_cosim's output
// delay, so the analog photon keeps its place against the analog REL.
`timescale 1ns / 10ps

module lockup_top #(
    parameter real T_AFTER    = 1.5,   // ns after REL's rise
    parameter real T_EARLY    = 2.7,   // ns after REL's rise (review, H6)
    parameter real T_BEFORE   = 0.7,   // ns before REL's fall (the pulse ends 0.2 ns before it)
    parameter real T_QUIET    = 15.0,  // armed and quiet before a photon (ns)
    parameter real T_DET      = 20.0,  // an armed photon's DOUT comes within this (ns)
    parameter real T_EDGE     = 60.0,  // bound of any wait on REL or RCH (ns)
    parameter real T_GATE_OFF = 20.0   // the gate's release of a locked pixel (ns)
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       gate,      // the bench's gate pin: ANDed with the scenario's
    input  logic [3:0] holdoff,   // the bench's code pins are not used here
    input  logic [1:0] reset,
    input  logic       det,
    output logic       rel,
    output logic       rch,
    output logic       frc,
    output logic       ph,
    output logic [3:0] case_no
);

  logic       gate_s;
  logic [3:0] h_s;
  logic [1:0] r_s;
  integer     n_det = 0;
  real        len_rel, len_extra;   // L and X of the last reference RESET

  quench_timer u_timer (
      .clk(clk), .rst_n(rst_n), .gate(gate & gate_s), .holdoff(h_s), .reset(r_s),
      .det(det), .rel(rel), .rch(rch), .\force (frc)
  );

  always @(posedge det) n_det = n_det + 1;

  task fire();
    ph = 1'b1;
    #0.5 ph = 1'b0;
  endtask

  // waits, each bounded by ns; seen = 1 if the event came in time. The
  // bound is a nonblocking update of tmo scheduled ns ahead with this
  // wait's own number (a later wait's bound never ends an earlier one's
  // early). No fork: join_any with disable fork broke vvp under d_cosim
  // (an assertion in of_JOIN_DETACH).
  integer gen = 0, tmo = 0;

  task wait_det(input real ns, output bit seen);
    integer g, n0;
    n0 = n_det;
    gen = gen + 1;
    g = gen;
    tmo <= #(ns) g;
    while (n_det == n0 && tmo != g) @(n_det or tmo);
    seen = (n_det != n0);
  endtask

  task wait_rel(input bit level, input real ns, output bit seen);
    integer g;
    gen = gen + 1;
    g = gen;
    tmo <= #(ns) g;
    while (rel !== level && tmo != g) @(rel or tmo);
    seen = (rel === level);
  endtask

  task wait_rch(input bit level, input real ns, output bit seen);
    integer g;
    gen = gen + 1;
    g = gen;
    tmo <= #(ns) g;
    while (rch !== level && tmo != g) @(rch or tmo);
    seen = (rch === level);
  endtask

  // armed and quiet: REL and RCH low, then T_QUIET more
  task settle();
    bit s;
    wait_rel(1'b0, T_EDGE, s);
    wait_rch(1'b0, T_EDGE, s);
    #(T_QUIET);
  endtask

  // a pixel that gave no DOUT for an armed photon: the gate releases it
  task release_by_gate();
    $display("scenario: case %0d: no DOUT for an armed photon at %0.2f ns; gate low for %0.1f ns",
             case_no, $realtime, T_GATE_OFF);
    gate_s = 1'b0;
    #(T_GATE_OFF) gate_s = 1'b1;
    #1 settle();
  endtask

  // the RESET that a DOUT starts: REL low (a DOUT captured in RESET sends
  // the timer to HOLD first), then REL high; a level, not an edge, would
  // take the RESET the DOUT came in for its own
  task next_reset();
    bit s;
    wait_rel(1'b0, T_EDGE, s);
    wait_rel(1'b1, T_EDGE, s);
  endtask

  // an armed photon, its DOUT, then the RESET that follows it, to quiet
  task armed_photon();
    bit s;
    fire();
    wait_det(T_DET, s);
    if (!s) release_by_gate();
    else begin
      next_reset();
      settle();
    end
  endtask

  // the reference: an armed photon whose RESET is timed (L, X)
  task reference();
    bit s;
    real t_up, t_dn;
    fire();
    wait_det(T_DET, s);
    if (!s) release_by_gate();
    else begin
      wait_rel(1'b1, T_EDGE, s);
      t_up = $realtime;
      wait_rel(1'b0, T_EDGE, s);
      t_dn = $realtime;
      wait_rch(1'b0, T_EDGE, s);
      len_rel = t_dn - t_up;
      len_extra = $realtime - t_dn;
      $display("scenario: reset code %0d: REL high %0.2f ns, RCH falls %0.2f ns after REL",
               r_s, len_rel, len_extra);
      settle();
    end
  endtask

  // one case: armed photon A, photon B at point k of A's RESET, armed photon C
  task reset_case(input integer k);
    bit s;
    fire();                                   // A
    wait_det(T_DET, s);
    if (!s) release_by_gate();
    else begin
      wait_rel(1'b1, T_EDGE, s);              // A's RESET opens
      case (k)
        1: #(T_AFTER);
        2: #(T_EARLY);
        3: #(len_rel / 2.0);
        4: #(len_rel - T_BEFORE);
        default: begin
          wait_rel(1'b0, T_EDGE, s);
          #(len_extra / 2.0);
        end
      endcase
      fire();                                 // B
      // B's DOUT, if any, comes by RCH's fall and a loop delay (at once
      // where the front end counts in RESET); then its own hold and RESET
      wait_det(len_rel + len_extra + T_DET, s);
      if (s) next_reset();
      settle();
      armed_photon();                         // C
    end
  endtask

  initial begin
    ph = 1'b0; case_no = 4'd0; gate_s = 1'b0;
    h_s = 4'd2; r_s = 2'd0;
    len_rel = 0.0; len_extra = 0.0;
    @(posedge rst_n);
    #5 gate_s = 1'b1;
    #1 settle();
    for (int c = 0; c < 2; c++) begin
      case_no = 4'(6 * c);
      r_s = (c == 0) ? 2'd0 : 2'd3;
      #5 reference();
      for (int k = 1; k <= 5; k++) begin
        case_no = 4'(6 * c + k);
        #1 reset_case(k);                     // never a photon on a case's edge
      end
    end
    case_no = 4'd12;                          // the end: nothing more happens
    $display("scenario_end_ns = %0.2f", $realtime);
  end

endmodule

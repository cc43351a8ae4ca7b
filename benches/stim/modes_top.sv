// modes_top: the hold-off timer with the modes benches' scenario beside it
// (bench only, never part of the IP). The timer is rtl/quench_timer.sv
// unchanged; the scenario drives its gate, hold-off and reset codes and its
// clock enable, fires the photon pulses (0.5 ns) and marks the case under
// way on case_no (0 supplies and power-up, 1 gate toggles, 2 code-3
// RESETs with photons, 3 clock stopped in RESET), which
// benches/modes_post.py reads to split the run. Photons wait on the timer's
// own outputs (a photon "at RESET start" fires 4 ns after RCH rises, once
// RSW has brought the anode down: the slowest reset is 3.0 ns), so every
// corner reaches the same states.
//
// Built three times: with FULL defined (modes_top.vvp) it runs every case;
// with nothing defined (modes_order.vvp) the power-up case alone, one
// photon in the supply gap and one armed photon; with SPAD_CASE
// (modes_spad.vvp) three armed photons at reset code 0, case 0 alone.
`timescale 1ns / 10ps

module modes_top (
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
    output logic [1:0] case_no
);

  logic       gate_s, clk_en;
  logic [3:0] h_s;
  logic [1:0] r_s;
  logic       clk_t;

  // the clock stops low: clk_en changes only while clk is low
  assign clk_t = clk & clk_en;

  quench_timer u_timer (
      .clk(clk_t), .rst_n(rst_n), .gate(gate & gate_s), .holdoff(h_s), .reset(r_s),
      .det(det), .rel(rel), .rch(rch), .\force (frc)
  );

  task automatic fire();
    ph = 1'b1;
    #0.5 ph = 1'b0;
  endtask

  // armed and quiet: REL low, then 20 ns more
  task automatic settle();
    wait (!rel);
    #20;
  endtask

  // after a detection: its hold, its RESET, then armed and quiet
  task automatic after_event();
    @(posedge rel);
    settle();
  endtask

  task automatic stop_clock(input real ns);
    @(negedge clk);
    #0.5 clk_en = 1'b0;
    #(ns);
    @(negedge clk);
    #0.5 clk_en = 1'b1;
  endtask

  initial begin
    ph = 1'b0; case_no = 2'd0; gate_s = 1'b0; clk_en = 1'b1;
    h_s = 4'd2; r_s = 2'd0;
`ifdef SPAD_CASE
    // case 0 alone: three armed photons, reset code 0 (the deck's SPAD is 2 pF)
    @(posedge rst_n);
    #5 gate_s = 1'b1;
    settle();
    repeat (3) begin
      fire();
      @(posedge det);
      after_event();
    end
`else
    // case 0: one photon while only one supply stands (the deck sets which)
    #500 fire();
    @(posedge rst_n);
    #5 gate_s = 1'b1;
    settle();
    fire();                        // first armed photon
    @(posedge det);
    after_event();
`endif
`ifdef FULL
    // case 1: gate toggled while armed, then in hold; a photon after each
    case_no = 2'd1;
    gate_s = 1'b0;                 // armed -> OFF
    #30 gate_s = 1'b1;
    settle();
    fire();
    @(posedge det);
    #4 gate_s = 1'b0;              // in hold (code 2: 10 ns) -> OFF
    #40 gate_s = 1'b1;
    settle();
    fire();
    @(posedge det);
    after_event();
    // case 2: reset code 3; a photon at the start of each of three RESETs
    case_no = 2'd2;
    r_s = 2'd3;
    #10 fire();
    repeat (3) begin
      @(posedge rch);
      #4 fire();                   // RSW has pulled the anode down by now
    end
    @(negedge rch);                // the fourth RESET follows the third photon
    after_event();
    // case 3: the clock stops 7 ns into a code-3 RESET (20 ns) for 200 ns,
    // then runs on
    case_no = 2'd3;
    #10 fire();
    @(posedge rch);
    #7 stop_clock(200);
    settle();
    fire();
    @(posedge det);
    after_event();
`endif
    $display("scenario_end_ns = %0.2f", $realtime);
  end

endmodule

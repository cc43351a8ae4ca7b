// quench_timer: hold-off and reset timer of the ophis-quench front end.
// 200 MHz clock. det is DOUT of the analog latch (asynchronous).
// Every output is a flip-flop output (glitch-free), rel through one
// inverter: it is held as rel_n in a flop that resets to 0, since a
// reset-type flop reaches its output sooner than a set-type one, and
// DOUT-to-REL is in every held time. Every flop has an asynchronous
// active-low reset to OFF.
//
// States: OFF    force=1 rel=1 rch=0  (rst_n low or gate low)
//         RESET  force=0 rel=1 rch=1  (reset code + 1 cycles, or up to a
//                capture)
//         ARMED  force=0 rel=0 rch=0  (waits for a synchronised det rise);
//                its first cycle is RESET's tail: rel=0 rch=1
//         HOLD   force=0 rel=0 rch=0  (h - 1 cycles after the capture edge)
// RESET's tail (lock-up rule, third review of the front end, H6): rch, the
// reset switch's request, falls one cycle after rel, so an anode that is
// only slow to reset gets one more cycle of the switch. The front end's
// reset driver lets the anode go once it is reset (its DONE, 2.5-3.5 ns
// after rch rises, clear again shortly after rch falls); from then on, in
// RESET and in its tail, an avalanche sets the latch at once, as when
// armed, so det can rise there, never sooner than 2.5 ns after rch rose.
// det: first synchroniser flop on the falling edge, second on the rising
// edge; capture = the rising edge at which the second flop goes 0 -> 1.
// Captures (h = holdoff): rel rises (h - 1) rising edges after the capture,
// so DOUT-to-REL is 5h ns +- 2.5 ns at every det phase.
//  - ARMED past the tail: 0 acts as 1; at h = 1 rel rises at the capture
//    edge (into RESET).
//  - RESET or its tail: 0 and 1 act as 2. rel and rch fall at the capture
//    edge (in the tail rel is already low), into HOLD, and both stay low
//    for at least one whole cycle before the next RESET: the front end
//    clears DONE in that time, so rel's rise clears the latch again. A
//    capture on the edge at which RESET would end wins over that end.
// A det rise in OFF or in HOLD is no capture.
// The half-cycle path from the falling-edge synchroniser flop sets the
// timer's speed: cnt and rcnt are loaded at every ARMED and RESET edge,
// capture or not, and the next state, rel and rch are decoded twice, for a
// capture at the edge and for none, so the synchronised rise only chooses.

// 10 ps resolution: ngspice may reject an analog step after the timer has
// advanced to an input event; d_cosim tolerates a step back of one tick, and
// every step back seen in the benches was under 10 ps.
`timescale 1ns / 10ps

module quench_timer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       gate,
    input  logic [3:0] holdoff,
    input  logic [1:0] reset,
    input  logic       det,
    output logic       rel,
    output logic       rch,
    output logic       \force   // "force" is a keyword: escaped name
);

  typedef enum logic [1:0] {OFF = 2'd0, RESET = 2'd1, ARMED = 2'd2, HOLD = 2'd3} state_t;

  state_t     state;
  logic [3:0] cnt;      // HOLD: edges left before rel rises
  logic [1:0] rcnt;     // RESET: edges left before rel falls
  logic [3:0] hcnt;     // cnt's value at a capture: h - 2, 0 at codes 0-2
  logic       det_f;    // synchroniser flop 1, falling edge
  logic       det_r;    // synchroniser flop 2, rising edge
  logic       rise;     // synchronised det rises at this rising edge
  logic       rel_n;    // rel, inverted (see the header)

  // Next state, rel_n and rch for a capture at this edge (_c) and for none
  // (_n), decoded from the other flops and the settings alone; the
  // synchronised rise only chooses between them (see the header).
  state_t s_c, s_n;
  logic   reln_c, reln_n, rch_c, rch_n;

  assign rel = ~rel_n;

  // HOLD's length after a capture: rel rises (h - 1) edges after it, at
  // least one (codes 0 and 1 into HOLD only from RESET or its tail).
  assign hcnt = (holdoff >= 4'd2) ? holdoff - 4'd2 : 4'd0;

  // Synchroniser: half a cycle to settle in flop 1, then flop 2.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) det_f <= 1'b0;
    else        det_f <= det;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) det_r <= 1'b0;
    else        det_r <= det_f;

  // Edge, not level: flop 2's D is 1 while its Q is still 0.
  assign rise = det_f & ~det_r;

  always_comb begin
    // gate low in any state: OFF on this edge, any RESET ends
    s_n = OFF;  reln_n = 1'b0;  rch_n = 1'b0;
    s_c = OFF;  reln_c = 1'b0;  rch_c = 1'b0;
    if (gate) begin
      case (state)
        OFF: begin                   // one RESET, rel stays 1; no capture in OFF
          s_n = RESET;  reln_n = 1'b0;  rch_n = 1'b1;
          s_c = RESET;  reln_c = 1'b0;  rch_c = 1'b1;
        end
        RESET: begin
          // (reset + 1) cycles done: re-arm, rch held for the tail cycle
          if (rcnt == 2'd0) begin
            s_n = ARMED;  reln_n = 1'b1;  rch_n = 1'b1;
          end else begin
            s_n = RESET;  reln_n = 1'b0;  rch_n = 1'b1;
          end
          // capture in RESET, also on its last edge: rel and rch fall,
          // rel rises h - 1 edges on (h at least 2)
          s_c = HOLD;  reln_c = 1'b1;  rch_c = 1'b0;
        end
        ARMED: begin
          s_n = ARMED;  reln_n = 1'b1;  rch_n = 1'b0;  // the tail ends at the first armed edge
          if (holdoff <= 4'd1 && !rch) begin
            s_c = RESET;  reln_c = 1'b0;  rch_c = 1'b1;  // code 0 or 1: rel rises at capture
          end else begin
            s_c = HOLD;   reln_c = 1'b1;  rch_c = 1'b0;  // h - 2 more edges (one in the tail), then rel rises
          end
        end
        default: begin               // HOLD: det is already high, no capture
          if (cnt == 4'd0) begin     // (h - 1)th edge after capture
            s_n = RESET;  reln_n = 1'b0;  rch_n = 1'b1;
          end else begin
            s_n = HOLD;   reln_n = 1'b1;  rch_n = 1'b0;
          end
          s_c = s_n;  reln_c = reln_n;  rch_c = rch_n;
        end
      endcase
    end
  end

  // State and the three output flops (next values decoded above, one cycle
  // ahead, so no output passes through a gate); force is high in OFF only.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= OFF;
      \force  <= 1'b1;
      rel_n <= 1'b0;
      rch   <= 1'b0;
    end else begin
      if (rise) begin
        state <= s_c;  rel_n <= reln_c;  rch <= rch_c;
      end else begin
        state <= s_n;  rel_n <= reln_n;  rch <= rch_n;
      end
      \force  <= ~gate;
    end

  // Counters: cnt is loaded and rcnt counts or is loaded at every edge,
  // capture or not.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      cnt  <= 4'd0;
      rcnt <= 2'd0;
    end else if (!gate) begin
      cnt  <= 4'd0;
      rcnt <= 2'd0;
    end else begin
      case (state)
        OFF:   rcnt <= reset;
        RESET: begin
          cnt  <= hcnt;
          rcnt <= rcnt - 2'd1;
        end
        ARMED: begin
          cnt  <= hcnt;
          rcnt <= reset;
        end
        default: begin               // HOLD
          if (cnt != 4'd0) cnt <= cnt - 4'd1;
          rcnt <= reset;
        end
      endcase
    end

endmodule

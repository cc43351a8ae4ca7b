// quench_timer: hold-off and reset timer of the ophis-quench front end.
// 200 MHz clock. det is DOUT of the analog latch (asynchronous).
// Every output is a flip-flop output (glitch-free), rel through one
// inverter: it is held as rel_n in a flop that resets to 0, since a
// reset-type flop reaches its output sooner than a set-type one, and
// DOUT-to-REL is in every held time. Every flop has an asynchronous
// active-low reset to OFF.
//
// States: OFF    force=1 rel=1 rch=0  (rst_n low or gate low)
//         RESET  force=0 rel=1 rch=1  (reset code + 1 cycles)
//         ARMED  force=0 rel=0 rch=0  (waits for a synchronised det rise);
//                its first cycle is RESET's tail: rel=0 rch=1
//         HOLD   force=0 rel=0 rch=0  (h - 1 cycles after the capture edge)
// RESET's tail (lock-up rule, third review of the front end, H6): rch, the
// reset switch's request, falls one cycle after rel. The latch never sets
// while rch is high; it arms on a seen-clear SENSE, or unconditionally once
// rel and rch are both low, so an avalanche that holds the anode above the
// trip through the reset switch is counted and quenched when rch falls,
// while an anode that is only slow to reset gets one more cycle of the
// switch (a late re-arm never counts, G2). The front end's latch gives no
// det rise in the tail; should one come (det is an input of this block),
// the capture passes through HOLD for at least one cycle with rch low, so
// that the quench switch turns on before rel rises again.
// det: first synchroniser flop on the falling edge, second on the rising
// edge; capture = the rising edge at which the second flop goes 0 -> 1.
// rel rises (h - 1) rising edges after capture (h = holdoff, 0 acts as 1),
// so DOUT-to-REL is 5h ns +- 2.5 ns at every det phase; a capture in
// RESET's tail waits at least one edge (h = 2 at code 0 and 1).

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
  logic [3:0] cnt;      // cycles left in HOLD or RESET
  logic       det_f;    // synchroniser flop 1, falling edge
  logic       det_r;    // synchroniser flop 2, rising edge
  logic       rise;     // synchronised det rises at this rising edge
  logic       rel_n;    // rel, inverted (see the header)

  assign rel = ~rel_n;

  // Synchroniser: half a cycle to settle in flop 1, then flop 2.
  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) det_f <= 1'b0;
    else        det_f <= det;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) det_r <= 1'b0;
    else        det_r <= det_f;

  // Edge, not level: flop 2's D is 1 while its Q is still 0.
  assign rise = det_f & ~det_r;

  // State, counter and the three output flops (next values decoded here,
  // one cycle ahead, so no output passes through a gate).
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= OFF;
      cnt   <= 4'd0;
      \force  <= 1'b1;
      rel_n <= 1'b0;
      rch   <= 1'b0;
    end else if (!gate) begin
      // Gate low in any state: OFF on this edge, any RESET ends.
      state <= OFF;
      cnt   <= 4'd0;
      \force  <= 1'b1;
      rel_n <= 1'b0;
      rch   <= 1'b0;
    end else begin
      case (state)
        OFF: begin                   // gate high: one RESET, rel stays 1
          state <= RESET;
          cnt   <= {2'b00, reset};
          \force  <= 1'b0;
          rch   <= 1'b1;
        end
        RESET: begin
          if (cnt == 4'd0) begin     // (reset + 1) cycles done: re-arm,
            state <= ARMED;          // rch held for the tail cycle
            rel_n <= 1'b1;
          end else begin
            cnt <= cnt - 4'd1;
          end
        end
        ARMED: begin
          // cnt is loaded at every armed edge, capture or not, so only
          // state, rel and rch hang on the half-cycle path from det_f.
          // A capture in the tail (rch high) at code 0 or 1 holds one
          // cycle (cnt 0) before rel rises.
          cnt <= (holdoff >= 4'd2) ? holdoff - 4'd2 : (rch ? 4'd0 : {2'b00, reset});
          rch <= 1'b0;               // the tail ends at the first armed edge
          if (rise) begin            // capture edge
            if (holdoff <= 4'd1 && !rch) begin
              state <= RESET;        // code 0 or 1: rel rises at capture
              rel_n <= 1'b0;
              rch   <= 1'b1;
            end else begin
              state <= HOLD;         // h - 2 more edges (one in the tail), then rel rises
            end
          end
        end
        HOLD: begin
          if (cnt == 4'd0) begin     // (h - 1)th edge after capture
            state <= RESET;
            cnt   <= {2'b00, reset};
            rel_n <= 1'b0;
            rch   <= 1'b1;
          end else begin
            cnt <= cnt - 4'd1;
          end
        end
        default: ;
      endcase
    end
  end

endmodule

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
//         ARMED  force=0 rel=0 rch=0  (waits for a synchronised det rise)
//         HOLD   force=0 rel=0 rch=0  (h - 1 cycles after the capture edge)
// det: first synchroniser flop on the falling edge, second on the rising
// edge; capture = the rising edge at which the second flop goes 0 -> 1.
// rel rises (h - 1) rising edges after capture (h = holdoff, 0 acts as 1),
// so DOUT-to-REL is 5h ns +- 2.5 ns at every det phase.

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
          if (cnt == 4'd0) begin     // (reset + 1) cycles done: re-arm
            state <= ARMED;
            rel_n <= 1'b1;
            rch   <= 1'b0;
          end else begin
            cnt <= cnt - 4'd1;
          end
        end
        ARMED: begin
          // cnt is loaded at every armed edge, capture or not, so only
          // state, rel and rch hang on the half-cycle path from det_f.
          cnt <= (holdoff <= 4'd1) ? {2'b00, reset} : holdoff - 4'd2;
          if (rise) begin            // capture edge
            if (holdoff <= 4'd1) begin
              state <= RESET;        // code 0 or 1: rel rises at capture
              rel_n <= 1'b0;
              rch   <= 1'b1;
            end else begin
              state <= HOLD;         // h - 2 more edges, then rel rises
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

// holdoff_top: the hold-off timer with the holdoff bench's photon
// scheduler beside it, for benches/holdoff.sp (bench only, never part of
// the IP). The timer is rtl/quench_timer.sv unchanged; the scheduler fires
// the photon pulses (0.5 ns) so that DOUT lands at planned phases of the
// clock, from the photon-to-DOUT delay that this very run shows.
//
// A calibration photon at 45 ns from the armed state gives that delay:
// tdout = (det rising, as seen here) - (its photon fired). Photon k is then
// fired at target_k - tdout, so that its det rises at target_k; det is DOUT
// behind the bench's adc_bridge, and the fire and the det times carry the
// same d_cosim output delay, so DOUT crosses VDD/2 at target_k less that
// bridge's 13 ps (benches/frontend_env.sp), which the target adds back. benches/holdoff_post.py checks
// every DOUT against its aim (place_err_ns).
`timescale 1ns / 10ps

module holdoff_top (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       gate,
    input  logic [3:0] holdoff,
    input  logic [1:0] reset,
    input  logic       det,
    output logic       rel,
    output logic       rch,
    output logic       frc,
    output logic       ph
);

  quench_timer u_timer (
      .clk(clk), .rst_n(rst_n), .gate(gate), .holdoff(holdoff), .reset(reset),
      .det(det), .rel(rel), .rch(rch), .\force (frc)
  );

  // Falling clock edges at 2.5 + 5n ns. Code 1: edges 72.5 + 30k ns; code 8:
  // 227.5 + 65k; code 15: 557.5 + 100k (k = 0..4). DOUT is aimed 0.05 ns
  // before and after the edge (the synchroniser's first sampling edge) and
  // 1.25, 2.5 (the rising edge) and 3.75 ns after it, the order that
  // benches/holdoff_post.py holds as AIMS.
  localparam real CAL_FIRE = 45.0;
  localparam real BRIDGE = 0.013;
  real aim [0:4] = '{-0.05, 0.05, 1.25, 2.5, 3.75};
  real first_edge [0:2] = '{72.5, 227.5, 557.5};
  real spacing [0:2] = '{30.0, 65.0, 100.0};
  real tdout, target, fire;

  initial begin
    ph = 1'b0;
    #(CAL_FIRE) ph = 1'b1;
    #0.5 ph = 1'b0;
    @(posedge det);
    tdout = $realtime - CAL_FIRE;
    $display("tdout_ns = %0.4f", tdout);
    for (int c = 0; c < 3; c++)
      for (int k = 0; k < 5; k++) begin
        target = first_edge[c] + k * spacing[c] + aim[k] + BRIDGE;
        fire = target - tdout;
        if (fire <= $realtime) $fatal(1, "photon %0d of group %0d cannot be fired in time", k, c);
        #(fire - $realtime) ph = 1'b1;
        #0.5 ph = 1'b0;
      end
  end

endmodule

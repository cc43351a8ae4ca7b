// DOUT-to-REL latency of quench_timer over the phase of det to the clock,
// for the front end's benches: they run the RTL through d_cosim, and the
// routed timer's own delays (clock tree, input and output buffers, the
// flops' clock-to-output, the wires) enter them as d_cosim's output delay.
// flow/timer_delays.sh runs this bench on the RTL and on the routed netlist
// with each library's SDF (-DGATESIM, +sdf=FILE), and flow/timer_delays.py
// turns the two into that delay.
//
// Hold-off code 1, reset code 0. det rises at phases from -2.5 ns to just
// under +2.5 ns of a falling clock edge (the synchroniser's sampling edge),
// in STEP_PS steps, once per phase; each time the bench waits for REL and RCH
// to rise, takes det down, and waits for the timer to re-arm (REL low) and
// one more cycle. Prints one line per phase:
//   phase <ps> rel <ps> rch <ps>
// (det rise to REL rise and to RCH rise), then "phases = N". A phase whose
// REL or RCH does not rise within 20 ns, an X or Z on REL or RCH, or a
// timer that does not re-arm stops the bench with $fatal and no count line.

`timescale 1ns / 1ps

module timer_delay_tb;

  localparam int STEP_PS = 5;
  localparam int NPHASE  = 5000 / STEP_PS;

  logic       clk = 1'b0;
  logic       rst_n, gate = 1'b0, det = 1'b0;   // rst_n: X -> 0 at 0 resets the flops
  logic [3:0] holdoff = 4'd1;
  logic [1:0] rcode = 2'd0;
  wire        rel, rch, frc;

  quench_timer dut (
      .clk(clk), .rst_n(rst_n), .gate(gate), .holdoff(holdoff), .reset(rcode),
      .det(det), .rel(rel), .rch(rch), .\force (frc));

`ifdef GATESIM
  string sdf_file;
  initial begin
    if (!$value$plusargs("sdf=%s", sdf_file)) $fatal(1, "gate-level mode needs +sdf=FILE");
    $sdf_annotate(sdf_file, dut);
  end
`endif

  // 200 MHz: rising edges at 5k ns, falling edges at 5k + 2.5 ns
  initial forever begin #2.5 clk = 1'b0; #2.5 clk = 1'b1; end

  realtime t_det, t_rel, t_rch;
  always @(posedge rel) t_rel = $realtime;
  always @(posedge rch) t_rch = $realtime;
  always @(rel or rch)
    if ((^{rel, rch}) === 1'bx && rst_n === 1'b1) $fatal(1, "REL or RCH unknown (%b%b) at %0.3f ns", rel, rch, $realtime);

  // the synchronous inputs change 1 ns after a rising edge (the constraint's
  // input delay), far from every sampling edge
  initial begin
    rst_n = 1'b0;
    #21;  rst_n = 1'b1;            // 1 ns after the rising edge at 20 ns
    #10;  gate  = 1'b1;            // 31 ns
    for (int k = 0; k < NPHASE; k++) begin
      realtime fall, aim;
      // armed: REL low
      wait (rel === 1'b0);
      #20;
      // the next falling edge at least 5 ns ahead, det at its phase
      fall = (($realtime / 5.0) + 2) * 5.0;
      fall = $floor(fall / 5.0) * 5.0 + 2.5;
      aim  = fall - 2.5 + (k * STEP_PS + 1) / 1000.0;   // 1 ps off the grid: never on an edge
      #(aim - $realtime);
      t_rel = 0; t_rch = 0;
      det   = 1'b1;
      t_det = $realtime;
      #20;
      if (t_rel == 0 || t_rch == 0) $fatal(1, "phase %0d ps: REL or RCH did not rise within 20 ns", k * STEP_PS - 2499);
      $display("phase %0d rel %0d rch %0d", k * STEP_PS - 2499,
               $rtoi((t_rel - t_det) * 1000.0 + 0.5), $rtoi((t_rch - t_det) * 1000.0 + 0.5));
      det = 1'b0;
      #30;
      if (rel !== 1'b0) $fatal(1, "phase %0d ps: the timer did not re-arm", k * STEP_PS - 2499);
    end
    $display("phases = %0d", NPHASE);
    $finish;
  end

endmodule

// Self-checking bench for rtl/quench_timer.sv (Icarus, -g2012).
// Prints exactly one line "failures = N"; other lines carry no "name = number".
// If the bench could not run (too few edges, captures or delay checks) it
// stops with $fatal (exit code 1) and prints no failures line.
//
// Reference: an edge-number / event-time model. It keeps a log of det's
// transitions with their times and looks det up at the recorded times of
// the two falling clock edges before each rising edge (no flip-flops);
// HOLD and RESET ends are absolute edge numbers (no down-counters).
// A capture in RESET goes to HOLD (REL and RCH fall), as one in RESET's
// tail does, with h = max(code, 2).
// Independent checks beside the cycle compare:
//  - X/Z on an output at any compare (reset test: inputs X during reset);
//  - an output that changes off a rising clock edge (rst_n fall excepted);
//  - DOUT-to-REL within 5h +- 2.5 ns from the det rise, h = max(code, 1),
//    max(code, 2) for a capture in RESET or its tail;
//  - directed edge checks of a capture in RESET or its tail, from outputs
//    sampled after each rising edge and just before the next (F7 at reset
//    code 0, a photon and det itself; reset code 3 early, late and on
//    RESET's last edge; hold-off codes 0, 1, 2 and 15): one capture, REL and
//    RCH low from the capture edge for at least one whole cycle, REL and RCH
//    high again (h - 1) edges after it;
//  - directed REL counts (the captures above; a photon in HOLD; a det level
//    at ARMED start is no event; gate toggles).
// det is made by a latch model (lmode = 1) or driven directly (lmode = 0).
// The latch model: a photon sets det 0.3 ns later when armed or in HOLD
// (no change if already set); in RESET or its tail the reset switch holds
// the anode down until it is reset, so det rises at max(photon + 0.3 ns,
// RCH's rise + 3.0 ns); a photon in OFF is lost, and OFF drops one pending.
// REL's rise clears det (0.3 ns); in OFF reached from RESET (REL already
// high) det clears 1.5 ns after RCH falls (the front end's DONE clears).
//
// Gate-level mode (-DGATESIM, tb/run_gatesim.sh): the DUT is the routed
// netlist with SDF delays, annotated from +sdf=FILE. The bench reads no
// inner signal in either mode. What changes, and only under GATESIM:
//  - gate, holdoff, reset and rst_n's release reach the DUT T_IN after a
//    rising edge, the input delay flow/constraint.sdc times (rst_n's
//    fall stays asynchronous); the reference reads the same retimed copies;
//  - outputs are compared T_VALID after a rising edge (period - clock
//    uncertainty - output delay of flow/constraint.sdc) and just before the
//    next, and T_RST after rst_n fell; no compare within T_RST of its fall;
//  - an output may change only within T_VALID of a rising edge or T_RST of
//    rst_n's fall, at most once in that window (glitch-free), and never to
//    X or Z after the first reset;
//  - det moves no closer than T_DET_PRE before and T_DET after a falling
//    edge: the routed synchroniser samples det at the falling edge plus its
//    clock latency minus det's input delay, inside a setup/hold aperture
//    (at ss 100 C about 0.1 ns before the edge to 0.5 ns after it), which
//    the reference does not model (nor metastability); the band before the
//    edge is the narrower, so that the latch model's clear 0.3 ns after REL
//    rises (REL about 1.5 ns after its edge) still comes before the next
//    falling edge, as it does in the front end;
//  - DOUT-to-REL is judged from the det rise to the rising edge that
//    launches REL (5h +- 2.5 ns, as in RTL); the pin-to-pin figure, with
//    the gates' delays, is printed beside it.
// The RTL run (tb/run_logic.sh, no define) is what it was: the macros below
// expand to the bench's own signals and constants.

`timescale 1ns / 1ps

module quench_timer_tb;

  // ---------------- DUT ----------------
  logic       clk = 1'b0;
  logic       rst_n, gate, det;
  logic [3:0] holdoff;
  logic [1:0] rcode;
  wire        rel, rch, frc;

`ifdef GATESIM
  // Timing of the gate-level mode, ns (see the header).
  localparam real T_IN    = 1.0;   // input delay, 0.2 x 5 ns (flow/constraint.sdc)
  localparam real T_VALID = 3.9;   // 5 - 0.1 uncertainty - 1.0 output delay
  localparam real T_RST   = 3.9;   // rst_n fall to OFF (input buffer, reset arc): the
                                   // same valid time; STA times no path from rst_n to an output
  localparam real T_DET   = 1.0;   // det guard band after falling edges
  localparam real T_DET_PRE = 0.4; // and before them
  // The DUT's synchronous inputs, retimed to T_IN after each rising edge.
  logic       gl_rst_n, gl_gate;
  logic [3:0] gl_holdoff;
  logic [1:0] gl_rcode;
  always @(negedge rst_n) gl_rst_n = 1'b0;            // asynchronous assert
  always @(posedge clk) begin
    #(T_IN);
    gl_gate = gate; gl_holdoff = holdoff; gl_rcode = rcode;
    if (rst_n !== 1'b0) gl_rst_n = rst_n;             // synchronous release
  end
  `define D_RST_N   gl_rst_n
  `define D_GATE    gl_gate
  `define D_HOLDOFF gl_holdoff
  `define D_RCODE   gl_rcode
`else
  `define D_RST_N   rst_n
  `define D_GATE    gate
  `define D_HOLDOFF holdoff
  `define D_RCODE   rcode
`endif

  quench_timer dut (
      .clk(clk), .rst_n(`D_RST_N), .gate(`D_GATE), .holdoff(`D_HOLDOFF), .reset(`D_RCODE),
      .det(det), .rel(rel), .rch(rch), .\force (frc));

`ifdef GATESIM
  string sdf_file;
  initial begin
    if (!$value$plusargs("sdf=%s", sdf_file)) $fatal(1, "gate-level mode needs +sdf=FILE: no verdict");
    $sdf_annotate(sdf_file, dut);
  end
`endif

  // 200 MHz: falling edges at 5k ns, rising edges at 5k + 2.5 ns.
`ifdef GATESIM
  // one period later (the phases kept), so that the reset test's check,
  // T_RST after rst_n falls at 1 ns, still comes before the first edge
  initial begin #5.0; forever #2.5 clk = ~clk; end
`else
  always #2.5 clk = ~clk;
`endif

  // ---------------- bookkeeping ----------------
  int  failures = 0;
  int  compares = 0, captures = 0, delay_checks = 0;
  int  cap_reset = 0, cap_tail = 0;   // captures in RESET, in its tail
  int  seed = 12345, seed0;
  real dmin[16], dmax[16];   // DOUT-to-REL range seen per effective code
`ifdef GATESIM
  real pmin[16], pmax[16];   // the same, pin to pin (gate-level, printed only)
  real edge_out_max = 0.0, rst_out_max = 0.0;  // slowest output seen after an edge, after rst_n fell
`endif

  task automatic fail(input string msg);
    failures++;
    if (failures <= 30) $display("FAIL at %0.3f ns: %s", $realtime, msg);
  endtask

  function automatic int rnd(input int n);  // 0 .. n-1
    rnd = $unsigned($random(seed)) % n;
  endfunction

  // ---------------- det log and clock-edge times ----------------
  real  dlog_t[$];
  logic dlog_v[$];
  always @(det) begin
    dlog_t.push_back($realtime);
    dlog_v.push_back(det);
    if (dlog_t.size() > 64) begin void'(dlog_t.pop_front()); void'(dlog_v.pop_front()); end
  end

  // det's value just before time t (transitions are kept off clock edges)
  function automatic logic det_at(input real t);
    det_at = 1'b0;
    for (int i = dlog_t.size() - 1; i >= 0; i--)
      if (dlog_t[i] < t) begin det_at = dlog_v[i]; return det_at; end
  endfunction

  real tf1 = -1.0, tf2 = -1.0;  // last and previous falling edge
  real t_pos = -1.0, t_rstfall = -1.0;
  always @(negedge clk) begin tf2 = tf1; tf1 = $realtime; end
  always @(posedge clk) t_pos = $realtime;
  always @(negedge `D_RST_N) t_rstfall = $realtime;

  // ---------------- reference model ----------------
  localparam int M_OFF = 0, M_RESET = 1, M_ARMED = 2, M_HOLD = 3;
  int     m = M_OFF;
  longint n = 0;           // rising-edge number
  longint end_n = 0;       // edge at which the current HOLD or RESET ends
  logic   e_rel = 1'b1, e_rch = 1'b0, e_frc = 1'b1;
  int     cap_h = 1;       // effective hold-off code of the last capture
  real    cap_td = 0.0;    // det rise time behind the last capture

  task automatic ref_off();
    m = M_OFF; e_frc = 1'b1; e_rel = 1'b1; e_rch = 1'b0;
  endtask

  task automatic ref_reset_from(input longint k);  // RESET from edge k
    m = M_RESET; end_n = k + `D_RCODE + 1; e_rel = 1'b1; e_rch = 1'b1; e_frc = 1'b0;
  endtask

  // synchronised det rose: high at the last falling edge, low at the one before
  function automatic bit ref_rise();
    ref_rise = (det_at(tf1) === 1'b1 && det_at(tf2) === 1'b0);
  endfunction

  // A capture at edge n; hmin: the least effective code (2 in RESET or its
  // tail: RCH low, and REL low, for at least one edge).
  task automatic ref_capture(input int hmin);
    captures++;
    cap_h = (`D_HOLDOFF == 0) ? 1 : `D_HOLDOFF;
    if (cap_h < hmin) cap_h = hmin;
    end_n = n + cap_h - 1;             // REL rises (h - 1) edges after capture
    cap_td = -1.0;
    for (int i = dlog_t.size() - 1; i >= 1; i--)
      if (dlog_t[i] < tf1 && dlog_v[i] === 1'b1 && dlog_v[i-1] === 1'b0) begin
        cap_td = dlog_t[i]; break;
      end
    e_rel = 1'b0; e_rch = 1'b0;
    if (end_n == n) ref_reset_from(n);
    else m = M_HOLD;
  endtask

  always @(negedge `D_RST_N) ref_off();

  always @(posedge clk) begin
    n++;
    if (`D_RST_N !== 1'b1) ref_off();
    else if (`D_GATE !== 1'b1) ref_off();
    else if (m == M_OFF) ref_reset_from(n);
    else if (m == M_RESET) begin
      // a capture wins over RESET's end at the same edge: HOLD, REL and RCH
      // fall; else at the end REL falls and RCH stays high for one more
      // cycle (RESET's tail)
      if (ref_rise()) begin cap_reset++; ref_capture(2); end
      else if (n == end_n) begin m = M_ARMED; e_rel = 1'b0; end
    end else if (m == M_ARMED) begin
      logic tail;
      tail = e_rch;                    // this edge ends RESET's tail
      e_rch = 1'b0;
      if (ref_rise()) begin cap_tail += tail; ref_capture(tail ? 2 : 1); end
    end else if (m == M_HOLD) begin
      if (n == end_n) ref_reset_from(n);
    end
  end

  // ---------------- checks ----------------
  task automatic compare(input string when);
    compares++;
    if ((^{rel, rch, frc}) === 1'bx)   // any X or Z (Icarus: no $isunknown on wires)
      fail($sformatf("X/Z on an output (%s): rel %b rch %b force %b", when, rel, rch, frc));
    else if ({rel, rch, frc} !== {e_rel, e_rch, e_frc})
      fail($sformatf("%s: rel/rch/force %b%b%b, reference %b%b%b", when,
                     rel, rch, frc, e_rel, e_rch, e_frc));
  endtask

`ifdef GATESIM
  function automatic bit in_reset_settle();
    in_reset_settle = (t_rstfall >= 0.0 && $realtime - t_rstfall < T_RST);
  endfunction
  always @(posedge clk) begin
    #(T_VALID);
    if (!in_reset_settle()) compare("valid time after a rising edge");
    #(4.9 - T_VALID);
    if (!in_reset_settle()) compare("end of the cycle");
  end
  always @(negedge `D_RST_N) #(T_RST) compare("after rst_n fell");

  // Glitch-free: each output moves at most once for each cause, a rising
  // edge (within T_VALID) or rst_n's fall (within T_RST), and nowhere else;
  // no X or Z once reset. rst_n falling while an edge's moves are still on
  // their way may move an output twice (as in RTL: at the edge, then at
  // the fall).
  int nchg[3], allow = 1;
  always @(posedge clk) begin nchg = '{0, 0, 0}; allow = 1; end
  always @(negedge `D_RST_N)
    if (t_pos >= 0.0 && $realtime - t_pos < T_VALID) allow = allow + 1;
    else begin nchg = '{0, 0, 0}; allow = 1; end
  task automatic out_moved(input int k, input logic v);
    real since_edge, since_rst;
    since_edge = (t_pos >= 0.0) ? $realtime - t_pos : 1e9;
    since_rst  = (t_rstfall >= 0.0) ? $realtime - t_rstfall : 1e9;
    if (t_rstfall >= 0.0 && since_rst >= T_RST && (v === 1'bx || v === 1'bz))
      fail($sformatf("output %0d went to %b after reset", k, v));
    if (since_rst <= T_RST && since_rst < since_edge) begin
      if (since_rst > rst_out_max) rst_out_max = since_rst;
    end else if (since_edge <= T_VALID) begin
      if (since_edge > edge_out_max) edge_out_max = since_edge;
    end else if (t_pos < 0.0)
      fail($sformatf("output %0d changed before the first rising edge, outside the reset window", k));
    else
      fail($sformatf("output %0d changed %0.3f ns after a rising edge, outside its valid window", k, since_edge));
    nchg[k]++;
    if (nchg[k] == allow + 1) fail($sformatf("output %0d glitched: moved %0d times for %0d cause(s)", k, nchg[k], allow));
  endtask
  always @(rel) out_moved(0, rel);
  always @(rch) out_moved(1, rch);
  always @(frc) out_moved(2, frc);
`else
  always @(posedge clk) #0.1 compare("after a rising edge");
  always @(negedge clk) compare("mid-cycle");
  always @(negedge rst_n) #0.1 compare("after rst_n fell");

  // Glitch-free: outputs move only at a rising clock edge or at rst_n's fall.
  always @(rel or rch or frc)
    if ($realtime != t_pos && $realtime != t_rstfall && $realtime > 0.0)
      fail("an output changed off a rising clock edge");
`endif

  // DOUT-to-REL: a rising REL that ends a HOLD (force low) is 5h +- 2.5 ns
  // after the det rise behind its capture.
  always @(posedge rel) begin
    real t_rel;
    t_rel = $realtime;
    #0.01;   // let force and the reference settle
    if (frc === 1'b0 && m == M_RESET && e_rel === 1'b1 && cap_td >= 0.0 && end_n == n + `D_RCODE + 1) begin
      real d;
`ifdef GATESIM
      // judged from the rising edge that launched REL; pin to pin printed
      d = t_pos - cap_td;
      if (t_rel - cap_td < pmin[cap_h]) pmin[cap_h] = t_rel - cap_td;
      if (t_rel - cap_td > pmax[cap_h]) pmax[cap_h] = t_rel - cap_td;
`else
      d = t_rel - cap_td;
`endif
      delay_checks++;
      if (d < dmin[cap_h]) dmin[cap_h] = d;
      if (d > dmax[cap_h]) dmax[cap_h] = d;
      if (d < 5.0 * cap_h - 2.5 || d > 5.0 * cap_h + 2.5)
        fail($sformatf("DOUT-to-REL %0.3f ns at code %0d, outside 5h +- 2.5", d, cap_h));
      cap_td = -1.0;
    end
  end

  int  rel_rises = 0;
  real rel_rise_t[$];        // the last 64 REL rises
  always @(posedge rel) begin
    rel_rises++;
    rel_rise_t.push_back($realtime);
    if (rel_rise_t.size() > 64) void'(rel_rise_t.pop_front());
  end

  function automatic int rel_rises_in(input real t0, input real t1);  // in (t0, t1]
    rel_rises_in = 0;
    foreach (rel_rise_t[i]) if (rel_rise_t[i] > t0 && rel_rise_t[i] <= t1) rel_rises_in++;
  endfunction

  // Outputs {rel, rch, force} sampled after each rising edge (at the
  // compare's time) and just before the next, kept for the last 64 edges,
  // for the directed edge checks.
`ifdef GATESIM
  localparam real S_AFTER = T_VALID;
`else
  localparam real S_AFTER = 0.1;
`endif
  real        eg_t[$];
  logic [2:0] eg_a[$], eg_e[$];
  always @(posedge clk) begin
    real te;
    logic [2:0] a;
    te = $realtime;
    #(S_AFTER);
    a = {rel, rch, frc};
    #(4.9 - S_AFTER);
    eg_t.push_back(te); eg_a.push_back(a); eg_e.push_back({rel, rch, frc});
    if (eg_t.size() > 64) begin void'(eg_t.pop_front()); void'(eg_a.pop_front()); void'(eg_e.pop_front()); end
  end

  // the samples of the rising edge at te (x if not kept)
  task automatic outs_of(input real te, output logic [2:0] a, output logic [2:0] e);
    a = 3'bxxx; e = 3'bxxx;
    for (int i = eg_t.size() - 1; i >= 0; i--)
      if (eg_t[i] > te - 0.01 && eg_t[i] < te + 0.01) begin a = eg_a[i]; e = eg_e[i]; return; end
  endtask

  // ---------------- det sources ----------------
  bit  lmode = 1'b1;    // 1: latch model drives det
  bit  pend = 1'b0;     // photon in RESET or its tail waiting for the anode's reset
  int  pend_id = 0;     // which pending photon is live (OFF drops it)
  int  pend_fire = 0;   // set to a pending photon's id at its time
  real t_rch_rise = -1.0;
  always @(posedge rch) t_rch_rise = $realtime;

`ifdef GATESIM
  // Keep det transitions at least T_DET_PRE before and T_DET after a
  // falling clock edge (5k ns).
  function automatic real off_edge(input real t);
    real ph;
    ph = t - 5.0 * $floor(t / 5.0);
    if (ph < T_DET) off_edge = t + (T_DET - ph) + 0.007;
    else if (ph > 5.0 - T_DET_PRE) off_edge = t + (5.0 - ph) + T_DET + 0.007;
    else off_edge = t;
  endfunction
`else
  // Keep det transitions at least 3 ps off a falling clock edge (5k ns).
  function automatic real off_edge(input real t);
    real ph;
    ph = t - 5.0 * $floor(t / 5.0);
    if (ph < 0.003 || ph > 4.997) off_edge = t + 0.007;
    else off_edge = t;
  endfunction
`endif

  // (a scheduled update, not a forked process: it holds its own time and
  // value, however many are set in one time step)
  task automatic det_set_at(input real t, input logic v);
    det <= #(off_edge(t) - $realtime) v;
  endtask

  // A photon at this moment (latch model). In RESET and its tail (RCH
  // high) the reset switch holds the anode down until it is reset, about
  // 3 ns after RCH rises, then lets go: the avalanche sets the latch then,
  // or at once if the anode is already reset.
  task automatic photon();
    real t;
    if (!lmode) return;
    if (frc !== 1'b0) return;                  // OFF: lost
    if (rel === 1'b1 || rch === 1'b1) begin
      if (pend) return;                        // one avalanche already on its way
      t = $realtime + 0.3;
      if (t < t_rch_rise + 3.0) t = t_rch_rise + 3.0;
      pend = 1'b1;
      pend_id++;
      pend_fire <= #(off_edge(t) - $realtime) pend_id;
    end else if (det === 1'b0) det_set_at($realtime + 0.3, 1'b1);
  endtask

  // the pending photon's time: it sets det unless OFF dropped it
  always @(pend_fire) if (pend && pend_fire == pend_id) begin
    pend = 1'b0;
    if (frc === 1'b0) det = 1'b1;
  end

  always @(posedge rel) if (lmode) det_set_at($realtime + 0.3, 1'b0);  // REL clears the latch
  always @(posedge frc) pend = 1'b0;                                    // OFF: QSW quenches it
  // OFF reached from RESET (REL already high): the latch clears once the
  // front end's DONE clears, about 1.5 ns after RCH falls
  always @(negedge rch) if (lmode) begin
    #1.5;
    if (lmode && frc === 1'b1 && rel === 1'b1 && det === 1'b1) det_set_at($realtime, 1'b0);
  end

  // ---------------- stimulus helpers ----------------
  // Wait to phase p (ns) after the next rising clock edge.
  task automatic at_phase(input real p);
    @(posedge clk);
    #(p);
  endtask

  task automatic cycles(input int k);
    repeat (k) @(posedge clk);
  endtask

  // Wait until the reference is ARMED (REL low), with a time-out.
  task automatic wait_armed();
    int k;
    k = 0;
    while (!(m == M_ARMED && e_rel === 1'b0) && k < 200) begin @(posedge clk); #0.2; k++; end
    if (k >= 200) fail("never armed");
  endtask

  // Wait until ARMED with det low and nothing in flight for 3 edges.
  task automatic wait_idle();
    int k, quiet;
    k = 0; quiet = 0;
    while (quiet < 3 && k < 300) begin
      @(posedge clk); #0.2; k++;
      if (m == M_ARMED && e_rel === 1'b0 && det === 1'b0 && !pend) quiet++;
      else quiet = 0;
    end
    if (k >= 300) begin
      fail("never idle");
      // clear a latch left set: gate low (REL rises), then high again
      #0.5 gate = 1'b0;
      cycles(3);
      #0.5 gate = 1'b1;
      wait_idle_once();
    end
  endtask

  task automatic wait_idle_once();   // wait_idle without the clearing
    int k, quiet;
    k = 0; quiet = 0;
    while (quiet < 3 && k < 300) begin
      @(posedge clk); #0.2; k++;
      if (m == M_ARMED && e_rel === 1'b0 && det === 1'b0 && !pend) quiet++;
      else quiet = 0;
    end
    if (k >= 300) fail("never idle after clearing");
  endtask

  // One photon timed so det rises at phase p after a rising edge.
  task automatic photon_at_phase(input real p);
    wait_idle();
    cycles(1 + rnd(3));
    #((p >= 0.3) ? p - 0.3 : p + 4.7);   // det rises 0.3 ns after the photon
    photon();
  endtask

  // Directed: a capture in RESET or its tail. Hold-off code hc, reset code
  // rc. An armed capture opens a RESET at edge e0 (REL and RCH rise; at
  // codes 0 and 1 at the capture edge, else after HOLD); a second photon
  // lands off ns after e0, or (direct, hold-off code 2 only) det itself,
  // dropped in that HOLD, rises off ns after e0 (lmode 0). Its capture edge
  // must be edge k_want after e0 (1 .. rc + 1: RESET, rc + 1 its last edge;
  // rc + 2: the tail). Checks, from the outputs sampled after each rising
  // edge and just before the next (rel rch force): 110 (RESET), or 010
  // (tail), after the edge before the capture; 000 after the capture edge
  // and to the end of its cycle, and after each of the next h - 2 edges;
  // 110 after the (h - 1)th, h = max(hc, 2); one REL rise from e0 to the
  // next ARMED (one capture).
  task automatic rcap(input string name, input int hc, input int rc, input real off,
                      input int k_want, input bit direct);
    real r0, e0, t_ev, td, tc, t_end;
    int h, k;
    logic [2:0] a, e, a_want;
    wait_idle();
    #0.5 holdoff = hc; rcode = rc;
    cycles(2);
    r0 = $realtime;
    #1.0;
    if (direct) begin
      if (hc != 2) $fatal(1, "rcap: det driven directly needs hold-off code 2");
      lmode = 1'b0;
      det_set_at(r0 + 1.3, 1'b1);      // captured at r0 + 5 (HOLD, one edge)
      #5.0 det_set_at(r0 + 6.3, 1'b0); // low at r0 + 7.5: the next rise is fresh
      e0 = r0 + 10.0;                  // REL and RCH rise: RESET
      #(e0 + off - $realtime);
      t_ev = $realtime;
      det_set_at(t_ev, 1'b1);
    end else begin
      photon();                        // armed, det rises at r0 + 1.3
      for (k = 0; k < 4000 && rch !== 1'b1; k++) #0.05;   // RESET starts, within 200 ns
      if (rch !== 1'b1) begin
        fail($sformatf("%s: no RESET after the armed photon", name));
        return;
      end
      e0 = t_pos;
      if ($realtime < e0 + off) #(e0 + off - $realtime);
      t_ev = $realtime;
      photon();                        // in RESET or its tail
    end
    #12.0;                             // det rises within this
    td = -1.0;
    foreach (dlog_t[i]) if (td < 0.0 && dlog_t[i] >= t_ev && dlog_v[i] === 1'b1) td = dlog_t[i];
    if (td < 0.0) begin
      fail($sformatf("%s: det did not rise", name));
      if (direct) begin det_set_at($realtime + 0.3, 1'b0); cycles(2); lmode = 1'b1; end
      return;
    end
    tc = 5.0 * $ceil(td / 5.0) + 2.5;  // falling edges at 5k ns: the rising edge after the next
    k = $rtoi((tc - e0) / 5.0 + 0.5);
    if (k != k_want)
      fail($sformatf("%s: bench placed det at %0.3f ns, capture edge %0d after RESET's start, meant %0d",
                     name, td, k, k_want));
    h = (hc < 2) ? 2 : hc;
    #(tc + 5.0 * (h - 1) + 5.0 - $realtime);
    // before the capture edge: RESET, or its tail
    a_want = (k <= rc + 1) ? 3'b110 : 3'b010;
    outs_of(tc - 5.0, a, e);
    if (a !== a_want || e !== a_want)
      fail($sformatf("%s: before the capture edge rel/rch/force %b then %b, expected %b", name, a, e, a_want));
    // REL and RCH fall at the capture edge and stay low a whole cycle, and
    // on to the (h - 1)th edge
    for (int j = 0; j <= h - 2; j++) begin
      outs_of(tc + 5.0 * j, a, e);
      if (a !== 3'b000 || e !== 3'b000)
        fail($sformatf("%s: %0d edge(s) after the capture edge rel/rch/force %b then %b, expected 000 (h = %0d)",
                       name, j, a, e, h));
    end
    // REL and RCH rise (h - 1) edges after the capture edge
    outs_of(tc + 5.0 * (h - 1), a, e);
    if (a !== 3'b110)
      fail($sformatf("%s: %0d edge(s) after the capture edge rel/rch/force %b, expected 110 (h = %0d)",
                     name, h - 1, a, h));
    if (direct) det_set_at($realtime + 0.3, 1'b0);
    // one capture: one REL rise from RESET's start to the next ARMED
    t_end = tc + 5.0 * (h - 1) + 5.0 * (rc + 3) + 1.0;
    #(t_end - $realtime);
    if (rel_rises_in(e0 + S_AFTER, t_end) != 1)
      fail($sformatf("%s: %0d REL rise(s) after the capture, expected 1", name, rel_rises_in(e0 + S_AFTER, t_end)));
    if (direct) lmode = 1'b1;
  endtask

  // ---------------- main ----------------
  initial begin
    int h_list[5];
    real p_list[7];
    int base;
    int ok_counts;

    void'($value$plusargs("seed=%d", seed));
    seed0 = seed;
    for (int i = 0; i < 16; i++) begin dmin[i] = 1e9; dmax[i] = -1e9; end
`ifdef GATESIM
    for (int i = 0; i < 16; i++) begin pmin[i] = 1e9; pmax[i] = -1e9; end
`endif

    // ---- reset test: every input unknown, rst_n low from 1 ns ----
    // (gate-level: checked T_RST later, before the first edge)
    rst_n = 1'bx; gate = 1'bx; holdoff = 4'bx; rcode = 2'bx; det = 1'bx;
    #1 rst_n = 1'b0;
`ifdef GATESIM
    #(T_RST);
`else
    #0.5;
`endif
    if ((^{rel, rch, frc}) === 1'bx || {rel, rch, frc} !== 3'b101)
      fail($sformatf("reset: outputs %b%b%b before any clock, expected 101", rel, rch, frc));
    cycles(4);                      // clock runs, inputs still X
    #1.0;
    gate = 1'b0; holdoff = 4'd1; rcode = 2'd0; det = 1'b0;
    cycles(1);
    #1.3 rst_n = 1'b1;
    cycles(2);

    // ---- gate on: one RESET of (code + 1) cycles, then ARMED ----
    #0.7 gate = 1'b1;
    wait_armed();

    // ---- directed sweep: codes and det phases (incl. within 0.1 ns of edges) ----
    h_list = '{1, 8, 0, 2, 15};
    p_list = '{0.05, 1.25, 2.4, 2.45, 2.55, 2.6, 4.95};
    foreach (h_list[i]) begin
      for (int r = 0; r < 4; r += 3) begin
        wait_idle();
        #0.5 holdoff = h_list[i]; rcode = r;
        foreach (p_list[j]) photon_at_phase(p_list[j]);
      end
    end
    wait_idle();
    for (int c = 0; c < 16; c++) if (c != 0 && dmin[c] < 1e8)
      $display("directed: code %0d DOUT-to-REL %0.3f .. %0.3f ns", c, dmin[c], dmax[c]);

    // ---- captures in RESET and its tail ----
    // F7: reset code 0, a photon in RESET. det cannot rise before the anode
    // is reset (RCH's rise + 3.0 ns), past the one falling edge of a
    // one-cycle RESET: the capture is on the tail's edge.
    rcap("F7, photon in RESET at reset code 0", 2, 0, 1.0, 2, 1'b0);
    // F7, det itself rising before that falling edge: the capture is on
    // the edge at which RESET ends, and wins
    rcap("F7, det rise in RESET at reset code 0", 2, 0, 1.0, 1, 1'b1);
    rcap("reset code 3, photon early in RESET", 3, 3, 0.5, 2, 1'b0);
    rcap("reset code 3, photon late in RESET", 3, 3, 10.6, 3, 1'b0);
    rcap("reset code 3, capture on RESET's last edge", 5, 3, 13.0, 4, 1'b0);
    rcap("reset code 1, capture on RESET's last edge", 1, 1, 0.5, 2, 1'b0);
    rcap("hold-off code 0, capture in RESET", 0, 2, 0.5, 2, 1'b0);
    rcap("hold-off code 1, capture in RESET", 1, 2, 0.5, 2, 1'b0);
    rcap("hold-off code 2, capture in RESET", 2, 2, 0.5, 2, 1'b0);
    rcap("hold-off code 15, capture in RESET", 15, 2, 0.5, 2, 1'b0);
    // a photon in HOLD (det already high) is not a second event
    wait_idle();
    #0.5 holdoff = 4'd2; rcode = 2'd0;
    cycles(2);
    base = rel_rises;
    #1.0 photon();
    cycles(1); #2.0 photon();       // in HOLD
    cycles(12);
    if (rel_rises - base != 1) fail($sformatf("photon in HOLD: %0d REL rises, expected 1", rel_rises - base));

    // ---- level, not edge: det already high when ARMED starts ----
    wait_idle();
    lmode = 1'b0;
    #0.5 holdoff = 4'd3; rcode = 2'd3;
    det_set_at($realtime + 1.0, 1'b1);
    @(posedge rel);                 // captured once
    cycles(2);                      // det stays high through RESET
    base = rel_rises;
    cycles(20);                     // ARMED with det high all along
    if (rel_rises - base != 0) fail("det level high at ARMED start was taken as an event");
    det_set_at($realtime + 1.3, 1'b0);
    cycles(3);
    base = rel_rises;
    det_set_at($realtime + 2.2, 1'b1);  // fresh rising edge
    cycles(8);
    if (rel_rises - base != 1) fail("fresh det rise after a high level was not taken");
    det_set_at($realtime + 0.9, 1'b0);
    cycles(8);
    lmode = 1'b1;

    // ---- gate toggles: armed, in HOLD, in RESET, back to back ----
    wait_idle();
    #0.5 holdoff = 4'd8; rcode = 2'd3;
    cycles(2);
    #0.8 gate = 1'b0;               // armed
    cycles(3);
    #1.1 gate = 1'b1;
    wait_idle();
    cycles(1); #1.0 photon();
    cycles(4); #3.3 gate = 1'b0;    // in HOLD
    cycles(2);
    #0.9 gate = 1'b1;
    cycles(2); #0.6 gate = 1'b0;    // in RESET
    cycles(1); #4.0 gate = 1'b1;
    wait_idle();
    // async reset in HOLD
    cycles(1); #1.0 photon();
    cycles(3); #1.7 rst_n = 1'b0;
    cycles(2); #3.1 rst_n = 1'b1;
    wait_idle();

    // ---- random: photons, raw det, codes, gate, async reset ----
    for (int k = 0; k < 40000; k++) begin
      real p;
      @(posedge clk);
      // a phase off both clock edges (rising at 0, falling at 2.5)
      p = 0.3 + 0.001 * rnd(1900);
      if (rnd(2)) p = p + 2.5;
      #(p);
      case (rnd(200))
        0, 1:   gate = ~gate;
        2:      holdoff = rnd(16);
        3:      rcode = rnd(4);
        4:      if (rnd(8) == 0) begin        // async reset, released off the edges
                  rst_n = 1'b0;
                  cycles(rnd(3));
                  at_phase(0.3 + 0.001 * rnd(1900));
                  rst_n = 1'b1;
                end
        5:      begin lmode = ~lmode; pend = 1'b0; if (lmode) det_set_at($realtime + 0.2, 1'b0); end
        default: begin
          if (lmode && rnd(10) == 0) photon();
          else if (!lmode && rnd(6) == 0) det_set_at($realtime + 0.001 * rnd(2500), ~det);
        end
      endcase
      if (gate === 1'b0 && rnd(20) == 0) gate = 1'b1;   // do not stay OFF long
    end
    cycles(30);

    // ---- summary ----
    for (int c = 1; c < 16; c++) if (dmin[c] < 1e8)
      $display("all: code %0d DOUT-to-REL %0.3f .. %0.3f ns", c, dmin[c], dmax[c]);
`ifdef GATESIM
    for (int c = 1; c < 16; c++) if (pmin[c] < 1e8)
      $display("gate-level: code %0d DOUT-to-REL pin to pin %0.3f .. %0.3f ns", c, pmin[c], pmax[c]);
    $display("gate-level: slowest output %0.3f ns after a rising edge (window %0.1f), %0.3f ns after rst_n fell (window %0.1f)",
             edge_out_max, T_VALID, rst_out_max, T_RST);
`endif
    $display("ran: %0d compares, %0d captures (%0d in RESET, %0d in its tail), %0d DOUT-to-REL checks, seed %0d",
             compares, captures, cap_reset, cap_tail, delay_checks, seed0);
    // Ran enough to judge? (delay checks need the DUT to agree, so they
    // only gate a clean result.)
    ok_counts = (compares > 50000 && captures > 1000 && (failures > 0 || delay_checks > 500));
    if (!ok_counts) $fatal(1, "bench did not exercise the timer: no verdict");
    $display("failures = %0d", failures);
    $finish;
  end

  // Watchdog: a hung bench gives no verdict.
  initial begin
    #5ms;
    $fatal(1, "watchdog: bench did not finish");
  end

endmodule

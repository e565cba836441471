// Self-checking Icarus bench of the sequencer and the real-number model, on the RTL or on the gate
// netlist as huitra_seq. pd comes from a flop on clk and is released and raised again at several
// launch delays after the rising edge, with the ring in every state. At two points in each clk
// period every output of the sequencer and the model's ready are compared with the datasheet's
// sequence, the gated clock's edges are counted, and the model's out is compared with its equation
// applied to the input held at the end of slot 1; X or Z counts as a failure. The figures are
// printed only once the whole schedule has run.
`timescale 1ns / 1ps
module tb_huitra_logic;
  // datasheet sequence: bias_en on the first gated edge, slot 3 on the 21st, ready on the 30th
  localparam realtime T = 1000.0 / 120.0;  // ns
  localparam int RING = 21;
  localparam int READY = 30;

  // pd window assumed: changed at least PD_HOLD after the rising edge that launches it and at
  // least PD_SETUP before the next one (the clock gate's setup and hold behind the pd inverter,
  // kit Liberty at slow 1.08 V 125 C, with margin)
  localparam realtime PD_HOLD = 0.3;
  localparam realtime PD_SETUP = 0.8;

  // launch delays: a flop's clock-to-q, then 10 to 90% of the period
  localparam realtime LAUNCH_FLOP = 0.3;
  localparam realtime LAUNCH_10 = 0.1 * T;
  localparam realtime LAUNCH_30 = 0.3 * T;
  localparam realtime LAUNCH_50 = 0.5 * T;
  localparam realtime LAUNCH_70 = 0.7 * T;
  localparam realtime LAUNCH_90 = 0.9 * T;

  // checks just after each rising edge and just before the next; the input moves a quarter
  // period after the edge that starts slot 1
  localparam realtime PROBE = 0.2;
  localparam realtime INPUT_DELAY = 0.25 * T;

  // model terms, each large enough to show
  localparam real E0 = 0.4e-6;  // A
  localparam real G = -6.0e-3;
  localparam real F = 300.0;  // 1/A
  localparam real IMID = 50e-6;
  localparam real IREF = 20e-6;
  localparam real TOLERANCE = 1e-12;  // A

  localparam int WATCHDOG = 2000;  // clk periods
  localparam int SHOWN = 40;  // failures printed

  typedef enum int {
    KEEP,
    RELEASE,
    ASSERT
  } pd_action;

  logic clk = 1'b0;
  logic pd;
  logic bias_en, s1, s2, s3, ready;
  logic model_ready;
  real in_now = IMID;
  real out_model;

  int failures = 0;
  int checks = 0;
  int edges = 0;
  int gclk_edges = 0;
  int gclk_seen = 0;
  int pattern = 0;

  // reference state: awake once pd is low, gated edges counted from the release
  bit awake = 1'b0;
  int gated = 0;
  real held = 0.0;
  real stored = 0.0;

  huitra_seq dut (
      .clk(clk),
      .pd(pd),
      .bias_en(bias_en),
      .s1(s1),
      .s2(s2),
      .s3(s3),
      .ready(ready)
  );

  huitra_model #(
      .E0(E0),
      .G (G),
      .F (F)
  ) model (
      .in(in_now),
      .out(out_model),
      .iref(IREF),
      .clk(clk),
      .pd(pd),
      .ready(model_ready)
  );

  always #(T / 2) clk = ~clk;
  always @(posedge dut.u_cg.GCLK) gclk_edges++;

  initial begin
    #(WATCHDOG * T);
    $fatal(1, "tb_huitra_logic: the schedule did not end within %0d clk periods", WATCHDOG);
  end

  function automatic real delivered(input real x);
    return x + E0 + G * (x - IMID) + F * (x - IMID) * (x - IMID);
  endfunction

  // slot after a count of gated edges: 3, 1 or 2 in the ring, 0 before it
  function automatic int slot(input int count);
    if (count < RING) return 0;
    case ((count - RING) % 3)
      0: return 3;
      1: return 1;
      default: return 2;
    endcase
  endfunction

  // 25 to 75 uA, a new value each time (golden-ratio steps)
  function automatic real pattern_value(input int k);
    real step;
    step = 0.5 + k * 0.6180339887498949;
    return 25e-6 + 50e-6 * (step - $floor(step));
  endfunction

  task automatic fail(input string what, input string got, input string want, input string where);
    failures++;
    if (failures <= SHOWN)
      $display("FAIL %s t=%0.3f ns edge %0d gated=%0d: %s = %s, expected %s", where, $realtime,
               edges, gated, what, got, want);
    if (failures == SHOWN) $display("(later failures are counted, not printed)");
  endtask

  task automatic check_bit(input string what, input logic got, input logic want,
                           input string where);
    checks++;
    if (got !== want) fail(what, $sformatf("%b", got), $sformatf("%b", want), where);
  endtask

  // every output against the reference
  task automatic compare(input string where);
    int now;
    real want_out;
    now = slot(gated);
    check_bit("bias_en", bias_en, awake && gated >= 1, where);
    check_bit("s3", s3, awake && now == 3, where);
    check_bit("s1", s1, awake && now == 1, where);
    check_bit("s2", s2, awake && now == 2, where);
    check_bit("ready", ready, awake && gated >= READY, where);
    check_bit("model ready", model_ready, awake && gated >= READY, where);
    want_out = (awake && gated >= READY && (now == 3 || now == 1)) ? stored : 0.0;
    checks++;
    if (!(out_model >= want_out - TOLERANCE && out_model <= want_out + TOLERANCE))
      fail("out", $sformatf("%.6f uA", out_model * 1e6), $sformatf("%.6f uA", want_out * 1e6),
           where);
  endtask

  // One clk period from its rising edge: the reference steps, pd and the input are launched, and
  // every output is compared once before any launch and once after it.
  task automatic period(input pd_action action, input realtime delay);
    @(posedge clk);
    edges++;
    if (awake) begin
      gated++;
      if (slot(gated) == 2) held = in_now;  // end of slot 1
      if (slot(gated) == 3) stored = delivered(held);
    end
    if (action != KEEP && (delay < PD_HOLD || delay > T - PD_SETUP))
      $fatal(1, "tb_huitra_logic: launch delay %0.3f ns outside the pd window", delay);
    if (action == RELEASE) pd <= #(delay) 1'b0;
    if (action == ASSERT) pd <= #(delay) 1'b1;
    // once a sample period, in slot 1 while the ring runs
    if ((awake && gated >= RING) ? slot(gated) == 1 : edges % 3 == 0) begin
      pattern++;
      in_now <= #(INPUT_DELAY) pattern_value(pattern);
    end

    #(PROBE);
    // the gated clock rose on this edge only if pd was low before it
    checks++;
    if (gclk_edges - gclk_seen != (awake ? 1 : 0))
      fail("gated clock edges", $sformatf("%0d", gclk_edges - gclk_seen), awake ? "1" : "0",
           "after edge");
    gclk_seen = gclk_edges;
    compare("after edge");

    #(T - 2 * PROBE);
    // pd has moved by now: a release takes effect on the next edge, a rise clears at once
    if (action == RELEASE) awake = 1'b1;
    if (action == ASSERT) begin
      awake = 1'b0;
      gated = 0;
      held = 0.0;
      stored = 0.0;
    end
    compare(action == KEEP ? "before edge" : "after pd launch");
  endtask

  // release, run until the run-th gated edge, raise pd on it and hold it for down periods
  task automatic wake(input realtime release_delay, input int run, input realtime assert_delay,
                      input int down);
    period(RELEASE, release_delay);
    repeat (run - 1) period(KEEP, 0.0);
    period(ASSERT, assert_delay);
    repeat (down) period(KEEP, 0.0);
  endtask

  initial begin
    // a variable initialiser makes no event at time 0, so the flops' clear would never act
    #0.1 pd = 1'b1;
    repeat (3) period(KEEP, 0.0);

    // pd raised after ready, in the ring before ready and in the bias wait, at each slot
    wake(LAUNCH_10, READY + 12, LAUNCH_30, 4);  // slot 3 after ready
    wake(LAUNCH_30, RING + 4, LAUNCH_50, 3);  // slot 1 before ready
    wake(LAUNCH_50, 10, LAUNCH_70, 3);  // bias wait
    wake(LAUNCH_70, READY + 1, LAUNCH_90, 2);  // slot 1 after ready
    wake(LAUNCH_90, READY + 5, LAUNCH_10, 1);  // slot 2 after ready, pd high for one period
    wake(LAUNCH_FLOP, RING, LAUNCH_FLOP, 2);  // on the edge that starts the ring
    wake(LAUNCH_10, 1, LAUNCH_90, 3);  // on the edge that raises bias_en
    wake(LAUNCH_30, READY - 1, LAUNCH_30, 2);  // slot 2, one edge before ready
    wake(LAUNCH_50, READY, LAUNCH_50, 2);  // on the edge that raises ready
    wake(LAUNCH_70, RING - 1, LAUNCH_10, 2);  // last edge of the bias wait
    wake(LAUNCH_90, RING + 2, LAUNCH_70, 2);  // slot 2 before ready
    wake(LAUNCH_FLOP, READY + 15, LAUNCH_90, 2);  // slot 3, later

    // a long run, past two turns of the wait counter's 31 states
    period(RELEASE, LAUNCH_30);
    repeat (READY + 70) period(KEEP, 0.0);

    if (checks == 0) $fatal(1, "tb_huitra_logic: no check was made");
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule

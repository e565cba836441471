// Reset test of the sequencer's gate netlist on the kit's cell models (Icarus). Twelve copies start
// with every flop unknown while clk runs, half of them with pd unknown too and half with pd low;
// each then gets pd high from a flop on clk at its own launch delay, holds it for a few periods and
// is released. Every output that is X or Z once pd has risen, while it stays high and at every clk
// period after the release until ready, is counted.
`timescale 1ns / 1ps
module tb_huitra_reset;
  localparam realtime T = 1000.0 / 120.0;  // ns
  localparam int READY = 30;  // gated edge that raises ready
  localparam int COPIES = 12;
  localparam int UNKNOWN_PERIODS = 3;
  localparam realtime PROBE = 0.2;  // checks after each rising edge and before the next
  localparam realtime SETTLE = 0.1;  // from pd's rise to the first check
  localparam int WATCHDOG = 200;  // clk periods

  // launch delays within the pd window: a flop's clock-to-q, then 0.1 to 0.9 of the period
  function automatic realtime launch_delay(input int k);
    case (k % 6)
      0: return 0.3;
      1: return 0.1 * T;
      2: return 0.3 * T;
      3: return 0.5 * T;
      4: return 0.7 * T;
      default: return 0.9 * T;
    endcase
  endfunction

  logic clk = 1'b0;
  logic [COPIES-1:0] pd;
  logic [COPIES-1:0] bias_en, s1, s2, s3, ready;

  int unknowns = 0;
  int checks = 0;
  int known_before = 0;
  int finished = 0;

  always #(T / 2) clk = ~clk;

  initial begin
    #(WATCHDOG * T);
    $fatal(1, "tb_huitra_reset: the schedule did not end within %0d clk periods", WATCHDOG);
  end

  for (genvar i = 0; i < COPIES; i++) begin : g_copy
    huitra_seq dut (
        .clk(clk),
        .pd(pd[i]),
        .bias_en(bias_en[i]),
        .s1(s1[i]),
        .s2(s2[i]),
        .s3(s3[i]),
        .ready(ready[i])
    );

    task automatic count(input string where);
      logic [4:0] got;
      got = {bias_en[i], s3[i], s1[i], s2[i], ready[i]};
      for (int b = 0; b < 5; b++) begin
        checks++;
        if ($isunknown(got[b])) unknowns++;
      end
      if ($isunknown(got))
        $display("UNKNOWN copy %0d %s t=%0.3f ns: bias_en s3 s1 s2 ready = %b", i, where,
                 $realtime, got);
    endtask

    // one clk period from its rising edge, checked after it and before the next
    task automatic period(input string where);
      @(posedge clk);
      #(PROBE) count(where);
      #(T - 2 * PROBE) count(where);
    endtask

    initial begin : schedule
      realtime raise, lower;
      raise = launch_delay(i);
      lower = launch_delay(i + 3);

      // unknown state: pd unknown or low, the clock running
      if (i % 2 == 1) #0.1 pd[i] = 1'b0;
      repeat (UNKNOWN_PERIODS) @(posedge clk);
      #(PROBE);
      if (!$isunknown({bias_en[i], s3[i], s1[i], s2[i], ready[i]})) known_before++;

      // pd high, checked once it has acted and at every period it stays high
      @(posedge clk);
      pd[i] <= #(raise) 1'b1;
      #(raise + SETTLE) count("pd risen");
      #(T - raise - SETTLE - PROBE) count("pd high");
      repeat (2 + i % 3) period("pd high");

      // released, every period until ready and three more
      @(posedge clk);
      pd[i] <= #(lower) 1'b0;
      #(PROBE) count("pd high");
      #(T - 2 * PROBE) count("released");
      repeat (READY + 3) period("released");
      finished++;
    end
  end

  initial begin
    wait (finished == COPIES);
    if (known_before != 0)
      $fatal(1, "tb_huitra_reset: %0d copies had no unknown output before pd rose", known_before);
    if (checks == 0) $fatal(1, "tb_huitra_reset: no check was made");
    $display("checks = %0d", checks);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end
endmodule

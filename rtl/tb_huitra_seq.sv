// Icarus bench of huitra_seq (RTL or gate netlist) on the kit's cell models: after each release of
// pd, every output is compared with the expected sequence at every clk period; X counts as a failure.
`timescale 1ns / 1ps
module tb_huitra_seq;
  localparam real T = 1000.0 / 120.0;  // ns
  localparam int RING = 21;  // edge after pd's release that starts the ring: WAIT + 1
  localparam int READY = RING + 9;

  logic clk = 1'b0;
  logic pd;
  logic bias_en, s1, s2, s3, ready;
  int errors = 0;
  int checks = 0;
  int edges = 0;
  int k;  // clk edges since the edge that launched pd low
  int gclk_edges = 0;

  huitra_seq dut (
      .clk(clk),
      .pd(pd),
      .bias_en(bias_en),
      .s1(s1),
      .s2(s2),
      .s3(s3),
      .ready(ready)
  );

  always #(T / 2) clk = ~clk;
  always @(posedge clk) edges++;
  always @(posedge dut.gclk) gclk_edges++;

  // pd from a flop on clk
  task automatic launch_pd(input logic v);
    @(posedge clk);
    pd <= #0.15 v;
  endtask

  task automatic expect_out(input logic [4:0] want, input string where);
    logic [4:0] got;
    got = {bias_en, s3, s1, s2, ready};
    checks++;
    if (got !== want) begin
      errors++;
      $display("FAIL %s t=%0.3f ns k=%0d: bias_en s3 s1 s2 ready = %b, expected %b", where, $realtime, k,
               got, want);
    end
  endtask

  function automatic logic [4:0] expected(input int e);
    logic b, r3, r1, r2, rd;
    b  = e >= 1;
    r3 = e >= RING && (e - RING) % 3 == 0;
    r1 = e >= RING && (e - RING) % 3 == 1;
    r2 = e >= RING && (e - RING) % 3 == 2;
    rd = e >= READY;
    return {b, r3, r1, r2, rd};
  endfunction

  // a wake-up followed by n clk periods, sampled mid-period
  task automatic wake(input int n);
    int e0;
    launch_pd(1'b0);
    @(negedge clk);
    e0 = edges;
    repeat (n) begin
      k = edges - e0;
      expect_out(expected(k), "run");
      @(negedge clk);
    end
  endtask

  task automatic sleep(input int n);
    int g;
    launch_pd(1'b1);
    #0.5 expect_out('0, "pd rise");
    g = gclk_edges;
    k = -1;
    repeat (n) begin
      @(negedge clk);
      expect_out('0, "pd");
    end
    if (gclk_edges != g) begin
      errors++;
      $display("FAIL gated clock toggled %0d times in power-down", gclk_edges - g);
    end
  endtask

  initial begin
    k = -1;
    #0.1 pd = 1'b1;
    // power-down from the start, two clk periods
    repeat (2) begin
      @(negedge clk);
      expect_out('0, "pd");
    end
    wake(READY + 12);
    sleep(5);  // after ready
    wake(RING + 2);
    sleep(3);  // inside the ring, before ready
    wake(10);
    sleep(3);  // during the bias wait
    wake(READY + 30);
    $display("tb_huitra_seq: %0d checks, %0d errors", checks, errors);
    if (errors != 0) $fatal(1, "tb_huitra_seq failed");
    $finish;
  end
endmodule

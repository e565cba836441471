// Wake-up sequencer of the Huitra sample memory, mapped to sg13g2 standard cells.
// The kit's latch-based clock gate stops the clock of every flop while pd is high, and pd clears
// every flop at once. After pd falls, bias_en rises on the first gated edge; a 5-bit LFSR then
// counts WAIT clk periods of bias settling and starts the one-hot slot ring at slot 3 (s3, s1, s2,
// s3, ...), and ready rises three sample periods (nine clk periods) after the ring starts: the core
// starts from its parked state, and the second sample it delivers still carries the first one's
// settling error, so ready waits for the third. The LFSR free-runs from the release, so it also
// times ready: a second compare of its state, nine steps after the one that starts the ring, sets
// the ready flop, and no counter of slot-2 passes is needed (ten flops: bias_en, five of the LFSR,
// three of the ring, ready).
module huitra_seq #(
    parameter int WAIT = 20  // clk periods: 167 ns at 120 MHz, 83 ns at 240 MHz; bias settles in 62 ns
) (
    input  logic clk,
    input  logic pd,
    output logic bias_en,
    output logic s1,
    output logic s2,
    output logic s3,
    output logic ready
);
  // maximal length, x^5 + x^3 + 1; XNOR feedback, so the reset state 0 lies on the cycle
  function automatic logic [4:0] lfsr_step(input logic [4:0] q);
    return {q[3:0], ~(q[4] ^ q[2])};
  endfunction

  function automatic logic [4:0] lfsr_after(input int n);
    logic [4:0] q = '0;
    for (int i = 0; i < n; i++) q = lfsr_step(q);
    return q;
  endfunction

  // state just before the edge that starts the ring, and just before the edge that raises ready
  localparam logic [4:0] START = lfsr_after(WAIT);
  localparam logic [4:0] READY = lfsr_after(WAIT + 9);

  // The LFSR repeats every 31 steps. READY, WAIT + 9 steps after reset, must not occur earlier on
  // the way from reset (else ready rises early), so WAIT + 9 <= 30; START then comes once before
  // ready, and the ring's later passes of it are masked by ready.
  if (WAIT < 1 || WAIT + 9 > 30) begin : g_wait_range
    $error("WAIT + 9 must lie within the LFSR's 31 states (WAIT from 1 to 21)");
  end

  logic       rst_n;
  logic       gclk;
  logic [4:0] lfsr;

  assign rst_n = ~pd;

  sg13g2_lgcp_1 u_cg (
      .GCLK(gclk),
      .CLK (clk),
      .GATE(rst_n)
  );

  always_ff @(posedge gclk or negedge rst_n) begin
    if (!rst_n) begin
      bias_en <= 1'b0;
      lfsr    <= '0;
      s3      <= 1'b0;
      s1      <= 1'b0;
      s2      <= 1'b0;
      ready   <= 1'b0;
    end else begin
      bias_en <= rst_n;  // high from the first gated edge; no tie cell
      lfsr    <= lfsr_step(lfsr);
      s3      <= (lfsr == START && !ready) | s2;  // free-running LFSR: start once
      s1      <= s3;
      s2      <= s1;
      ready   <= ready | (lfsr == READY);  // nine clk periods after the ring starts
    end
  end

endmodule

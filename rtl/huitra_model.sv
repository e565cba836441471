// Real-number model of the Huitra sample memory, with the macro's pins; currents are in amperes.
// The sequencer is the RTL itself, so the model wakes up, runs its slots and raises ready exactly
// as the macro does. At the end of each slot 1 the core takes the input x; the sample is handed
// to the output cell at the end of slot 2 and returned through slots 3 and 1 of the next period
// as x + e0 + g (x - 50 uA) + f (x - 50 uA)^2. Nothing flows out in slot 2, in power-down and
// before ready (the macro's own out carries the core's start-up current before ready; the model
// leaves it out). e0, g and f are fitted per corner from simulations of the double cell
// (benches/model.tcl); the reference current iref is assumed to be its nominal 20 uA.
module huitra_model #(
    parameter real E0 = 0.0,  // error at 50 uA, A
    parameter real G  = 0.0,  // gain error
    parameter real F  = 0.0   // signal-dependent feedthrough, 1/A
) (
    input  real  in,
    output real  out,
    input  real  iref,
    input  logic clk,
    input  logic pd,
    output logic ready
);
  localparam real IMID = 50e-6;

  logic bias_en, s1, s2, s3;
  real  held;  // taken by the NMOS cell
  real  stored;  // held by the PMOS cell, with the error of both

  huitra_seq u_seq (
      .clk(clk),
      .pd(pd),
      .bias_en(bias_en),
      .s1(s1),
      .s2(s2),
      .s3(s3),
      .ready(ready)
  );

  function automatic real delivered(input real x);
    return x + E0 + G * (x - IMID) + F * (x - IMID) * (x - IMID);
  endfunction

  // slot 1 ends as slot 2 starts, slot 2 ends as slot 3 starts
  always @(posedge s2 or posedge pd) begin
    if (pd) held = 0.0;
    else held = in;
  end

  always @(posedge s3 or posedge pd) begin
    if (pd) stored = 0.0;
    else stored = delivered(held);
  end

  assign out = (ready && !pd && (s3 || s1)) ? stored : 0.0;

endmodule

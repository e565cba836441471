// Plays a record of input currents through the real-number model, one a sample period after
// ready, and writes each delivered sample beside its input (+record=FILE in, +samples=FILE out,
// one current in amperes a line). It stops with an error on an empty record or if ready never rises.
`timescale 1ns / 1ps
module tb_huitra_model #(
    parameter real E0 = 0.0,
    parameter real G  = 0.0,
    parameter real F  = 0.0
);
  localparam real TCLK = 1000.0 / 120.0;  // ns, 40 MS/s

  logic  clk = 1'b0;
  logic  pd;
  logic  ready;
  real   in = 50e-6;
  real   out;
  real   iref = 20e-6;
  real   record[$];
  real   value;
  string record_file;
  string samples_file;
  int    fd;

  huitra_model #(
      .E0(E0),
      .G (G),
      .F (F)
  ) dut (
      .in(in),
      .out(out),
      .iref(iref),
      .clk(clk),
      .pd(pd),
      .ready(ready)
  );

  always #(TCLK / 2) clk = ~clk;

  // middle of the next slot 3
  task automatic next_slot3;
    do @(negedge clk); while (!dut.s3);
  endtask

  initial begin
    if (!$value$plusargs("record=%s", record_file) || !$value$plusargs("samples=%s", samples_file))
      $fatal(1, "tb_huitra_model: needs +record=FILE and +samples=FILE");
    fd = $fopen(record_file, "r");
    if (fd == 0) $fatal(1, "tb_huitra_model: cannot read %s", record_file);
    while ($fscanf(fd, "%f", value) == 1) record.push_back(value);
    $fclose(fd);
    if (record.size() == 0) $fatal(1, "tb_huitra_model: no sample in %s", record_file);

    // pd set after time 0 so that the flops' clear sees an edge
    #0.1 pd = 1'b1;
    repeat (2) @(posedge clk);
    #0.3 pd = 1'b0;
    repeat (100) begin
      @(posedge clk);
      if (ready) break;
    end
    if (ready !== 1'b1) $fatal(1, "tb_huitra_model: ready never rose");

    fd = $fopen(samples_file, "w");
    if (fd == 0) $fatal(1, "tb_huitra_model: cannot write %s", samples_file);
    next_slot3();
    in = record[0];
    for (int i = 1; i <= record.size(); i++) begin
      next_slot3();
      $fdisplay(fd, "%.9e %.9e", record[i-1], out);
      if (i < record.size()) in = record[i];
    end
    $fclose(fd);
    $display("tb_huitra_model: %0d samples", record.size());
    $finish;
  end
endmodule

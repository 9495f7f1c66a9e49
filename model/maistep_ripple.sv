// Gated ripple counter model
`timescale 1ps/1fs

module maistep_ripple (
  input  real  vdd,
  input  real  vss,
  input  logic clk,
  input  logic gate,
  output logic q0,
  output logic q1,
  output logic q2
);

  logic gate1 = 1'b0;
  logic gate2 = 1'b0;
  logic counting = 1'b0;
  logic clear;

  assign clear = gate1 && !gate2;

  initial {q2, q1, q0} = 3'b000;

  // Synchronise the gate through two flops on the rising clk edge
  always @(posedge clk) begin
    if (^gate === 1'bx)
      $fatal(1, "ripple gate is unknown at %.3f ns", $realtime * 1.0e-3);
    gate1 <= gate;
    gate2 <= gate1;
  end

  // Latch the enable while clk is low
  always @(negedge clk)
    counting <= gate2;

  // Clear every stage for the cycle between the two synchroniser flops
  always @(posedge clear)
    {q2, q1, q0} <= 3'b000;

  // Toggle q0 on counted rising clk edges, and q1 and q2 on the falling output of the stage before
  always @(posedge clk)
    if (counting && !clear)
      q0 <= ~q0;

  always @(negedge q0)
    if (!clear)
      q1 <= ~q1;

  always @(negedge q1)
    if (!clear)
      q2 <= ~q2;

endmodule

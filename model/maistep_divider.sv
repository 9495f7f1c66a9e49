// Feedback divider model
`timescale 1ps/1fs

// The count of cycles left stands for the state of the three 2/3 cells. It is 0 in the
// chain's end-of-cycle state (every mod high, every div low), where mod0 is high for
// one clock cycle and where the hold stops the chain.
module maistep_divider (
  input  real  vdd,
  input  real  vss,
  input  logic clk,
  input  logic nsel0,
  input  logic nsel1,
  input  logic nsel2,
  input  logic hold,
  output logic out
);

  import maistep_fit_pkg::fit_delay;

  real delay = 0.0;
  int left;
  int divide;
  logic at_end;
  logic hold1, hold2, hold3;

  // Start held, in the end-of-cycle state
  initial begin
    out = 1'b0;
    hold1 = 1'b1;
    hold2 = 1'b1;
    hold3 = 1'b1;
    left = 0;
    delay = fit_delay("divider_delay_s");
  end

  always @(posedge clk) begin
    if ((nsel2 ^ nsel1 ^ nsel0 ^ hold) === 1'bx)
      $fatal(1, "divider nsel or hold is unknown at %.3f ns", $realtime * 1.0e-3);
    divide = 8 + {nsel2, nsel1, nsel0};
    at_end = left == 0;

    // Retime mod0 to the output, masked by the third hold flop
    out <= #(delay) at_end && !hold3;

    // Count unless the synchronised hold stops the chain at its end
    if (!(hold2 && at_end))
      left <= at_end ? divide - 1 : left - 1;

    // Synchronise hold through two flops, with a third for the mask
    hold1 <= hold;
    hold2 <= hold1;
    hold3 <= hold2;
  end

endmodule

// Two flip-flops, one with an asynchronous reset and one with an enable, and no latch
module two_flops (
  input  logic clk,
  input  logic rst_n,
  input  logic enable,
  input  logic d,
  output logic q
);
  logic first;
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) first <= 1'b0;
    else first <= d;
  always_ff @(posedge clk)
    if (enable) q <= first;
endmodule

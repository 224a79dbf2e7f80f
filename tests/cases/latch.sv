// A level-sensitive hold that synthesis must report as a latch
module latch_case (
  input  logic enable,
  input  logic d,
  output logic q
);
  always_latch
    if (enable) q = d;
endmodule

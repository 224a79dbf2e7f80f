// The diode-select register between ngspice's bridges, with one input and one output vector
`timescale 1ns/1ps

module select_reg_cosim (
  input  logic [3:0]  pins_in,
  output logic [26:0] pins_out
);

  logic [3:0] a_n, b_n, p_n;
  logic lo_a, lo_b, sleep_a, sleep_b, sdo;
  logic [4:0] trim_a, trim_b;

  // ngspice lists a vector MSB first: sclk cs_n sdi rst_n
  select_reg register (
    .sclk(pins_in[3]), .cs_n(pins_in[2]), .sdi(pins_in[1]), .rst_n(pins_in[0]),
    .sdo, .a_n, .b_n, .p_n, .lo_a, .lo_b, .trim_a, .trim_b, .sleep_a, .sleep_b
  );

  // a0_n..a3_n b0_n..b3_n p0_n..p3_n lo_a lo_b trim_a4..trim_a0 trim_b4..trim_b0 sleep_a sleep_b sdo
  assign pins_out = {a_n[0], a_n[1], a_n[2], a_n[3], b_n[0], b_n[1], b_n[2], b_n[3],
                     p_n[0], p_n[1], p_n[2], p_n[3], lo_a, lo_b, trim_a, trim_b,
                     sleep_a, sleep_b, sdo};

endmodule

// Prints a known count of checks and failures, as the register's testbench does
module counts_tb;
  initial begin
    $display("checks = %0d", 12);
    $display("failures = %0d", 3);
    $finish;
  end
endmodule

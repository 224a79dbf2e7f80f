// Self-checking testbench of the diode-select register
`timescale 1ns/1ps

module select_reg_tb;

  localparam real HALF_PERIOD = 50.0;  // sclk at 10 MHz
  localparam int  WORD_BITS = 18;
  localparam logic [17:0] RESET_WORD = 18'b1_00_0_10000_1_01_0_10000;

  logic sclk = 0, cs_n = 1, sdi = 0, rst_n = 1;
  logic sdo, sdo_far;
  logic [3:0] a_n, b_n, p_n;
  logic lo_a, lo_b;
  logic [4:0] trim_a, trim_b;
  logic sleep_a, sleep_b;

  // a second register behind the first, as in a daisy chain
  logic [3:0] far_a_n, far_b_n, far_p_n;
  logic far_lo_a, far_lo_b;
  logic [4:0] far_trim_a, far_trim_b;
  logic far_sleep_a, far_sleep_b;

  select_reg dut (
    .sclk, .cs_n, .sdi, .rst_n, .sdo,
    .a_n, .b_n, .p_n, .lo_a, .lo_b, .trim_a, .trim_b, .sleep_a, .sleep_b
  );

  select_reg far (
    .sclk, .cs_n, .sdi(sdo), .rst_n, .sdo(sdo_far),
    .a_n(far_a_n), .b_n(far_b_n), .p_n(far_p_n), .lo_a(far_lo_a), .lo_b(far_lo_b),
    .trim_a(far_trim_a), .trim_b(far_trim_b), .sleep_a(far_sleep_a), .sleep_b(far_sleep_b)
  );

  int checks = 0;
  int failures = 0;
  int shown = 0;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      if (shown < 20) begin
        $display("miss at %0t ns: %s", $time, what);
        shown++;
      end
    end
  endtask

  // reference decode, written apart from the design's
  function automatic logic [11:0] expected_gates(logic [17:0] word);
    logic en_a, en_b;
    logic [1:0] diode_a, diode_b;
    logic [3:0] to_a, to_b, to_park;
    en_a = word[17];
    diode_a = word[16:15];
    en_b = word[8];
    diode_b = word[7:6];
    to_a = en_a ? 4'b0001 << diode_a : 4'b0000;
    to_b = en_b ? 4'b0001 << diode_b : 4'b0000;
    to_b = to_b & ~to_a;
    to_park = ~(to_a | to_b);
    return {~to_a, ~to_b, ~to_park};
  endfunction

  function automatic int ones(logic [3:0] bits);
    return bits[0] + bits[1] + bits[2] + bits[3];
  endfunction

  // switches of diode k that are on
  function automatic int switches_on(int k);
    return !a_n[k] + !b_n[k] + !p_n[k];
  endfunction

  // what the outputs must show for an applied word
  task automatic check_applied(input logic [17:0] word, input string label);
    logic [11:0] gates;
    gates = expected_gates(word);
    // Icarus's $isunknown misreads a concatenation, so the reduction carries the x
    check((^{a_n, b_n, p_n, lo_a, lo_b, trim_a, trim_b, sleep_a, sleep_b, sdo}) !== 1'bx,
          $sformatf("%s: unknown output", label));
    check({a_n, b_n, p_n} == gates,
          $sformatf("%s: gates a_n=%b b_n=%b p_n=%b, expected %b %b %b", label, a_n, b_n, p_n,
                    gates[11:8], gates[7:4], gates[3:0]));
    check(lo_a == word[14] && trim_a == word[13:9],
          $sformatf("%s: A's range %b and trim %0d, expected %b and %0d", label, lo_a, trim_a,
                    word[14], word[13:9]));
    check(lo_b == word[5] && trim_b == word[4:0],
          $sformatf("%s: B's range %b and trim %0d, expected %b and %0d", label, lo_b, trim_b,
                    word[5], word[4:0]));
    check(sleep_a === !word[17] && sleep_b === !word[8],
          $sformatf("%s: sleep_a=%b sleep_b=%b, expected %b %b", label, sleep_a, sleep_b, !word[17],
                    !word[8]));

    // every diode on exactly one of its three switches, no channel holding two diodes
    for (int k = 0; k < 4; k++)
      check(switches_on(k) == 1, $sformatf("%s: d%0d has %0d switches on", label, k, switches_on(k)));
    check(ones(~a_n) <= 1, $sformatf("%s: A holds %0d diodes", label, ones(~a_n)));
    check(ones(~b_n) <= 1, $sformatf("%s: B holds %0d diodes", label, ones(~b_n)));
  endtask

  // Mode 0: sdi changes on the falling edge of sclk and is taken on the rising edge. The bits
  // that each sdo shows before each rising edge are returned, first bit out in the top position.
  task automatic write_bits(input logic [35:0] bits, input int count, output logic [35:0] out,
                            output logic [35:0] far_out);
    out = '0;
    far_out = '0;
    cs_n = 0;
    for (int i = count - 1; i >= 0; i--) begin
      sdi = bits[i];
      #(HALF_PERIOD);
      out[i] = sdo;
      far_out[i] = sdo_far;
      sclk = 1;
      #(HALF_PERIOD);
      sclk = 0;
    end
    #(HALF_PERIOD);
    cs_n = 1;
    #(2 * HALF_PERIOD);
  endtask

  // The far register takes the word that the near one held before, on every write.
  logic [17:0] far_applied = RESET_WORD;

  // one word, with the word that was applied before read back on sdo
  task automatic write_word(input logic [17:0] word, input logic [17:0] previous, input string label);
    logic [35:0] out, far_out;
    write_bits({18'b0, word}, WORD_BITS, out, far_out);
    check(out[17:0] === previous,
          $sformatf("%s: read back %h, applied previous %h", label, out[17:0], previous));
    check(far_out[17:0] === far_applied,
          $sformatf("%s: far register read back %h, applied previous %h", label, far_out[17:0],
                    far_applied));
    check_applied(word, label);
    far_applied = previous;
  endtask

  logic [17:0] applied;

  // the next word, read back against the one applied so far
  task automatic write_next(input logic [17:0] word, input string label);
    write_word(word, applied, label);
    applied = word;
  endtask

  // gates and sleep move only on the rising edge of cs_n, or with rst_n low
  realtime last_rise = -1.0;
  always @(posedge cs_n) last_rise = $realtime;

  always @(a_n, b_n, p_n, far_a_n, far_b_n, far_p_n) begin
    if (rst_n && $realtime > 0.0)
      check($realtime - last_rise <= 5.0 && last_rise >= 0.0,
            $sformatf("a switch gate moved %0.1f ns after the last rising edge of cs_n",
                      $realtime - last_rise));
  end

  always @(sleep_a, sleep_b, far_sleep_a, far_sleep_b) begin
    if (rst_n && $realtime > 0.0)
      check($realtime - last_rise <= 5.0 && last_rise >= 0.0,
            $sformatf("a sleep output moved %0.1f ns after the last rising edge of cs_n",
                      $realtime - last_rise));
  end

  logic [17:0] word;
  logic [35:0] out, far_out;
  int unsigned seed;  // $urandom moves it on
  int words;

  initial begin
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    if (!$value$plusargs("words=%d", words)) words = 400;

    // reset: Icarus misses a negedge at time zero, so rst_n starts high
    #10 rst_n = 0;
    #20;
    check_applied(RESET_WORD, "in reset");
    #20 rst_n = 1;
    #100;
    check_applied(RESET_WORD, "reset word");
    applied = RESET_WORD;

    // directed words
    // the source chip's pattern: a lone selected diode (0100) on A, its neighbours parked
    word = 18'b1_10_0_10000_1_11_0_10000;
    write_next(word, "A on d2, B on d3");
    word = 18'b1_10_0_10000_0_11_0_10000;
    write_next(word, "A on d2, B off");
    word = 18'b1_01_1_01111_1_10_1_10001;
    write_next(word, "A on d1 low range, B on d2 low range");

    // A disabled but naming d0, B naming d0: B takes it
    word = 18'b0_00_0_10000_1_00_0_10000;
    write_next(word, "A off naming d0, B on d0");
    check(a_n == 4'b1111 && b_n == 4'b1110 && p_n == 4'b0001,
          "A off naming d0: B must take d0 and d1..d3 park");

    // both naming d3: A takes it and B reads nothing
    word = 18'b1_11_0_00001_1_11_0_11110;
    write_next(word, "both on d3");
    check(a_n == 4'b0111 && b_n == 4'b1111 && p_n == 4'b1000, "both on d3: A takes d3 alone");

    // alternating bits, all ones, all zeros
    foreach (word[i]) word[i] = i % 2;
    write_next(word, "alternating 01");
    word = ~word;
    write_next(word, "alternating 10");
    word = '1;
    write_next(word, "all ones");
    word = '0;
    write_next(word, "all zeros");

    // a one walking through every bit position
    for (int i = 0; i < WORD_BITS; i++) begin
      word = 18'b1 << i;
      write_next(word, $sformatf("bit %0d alone", i));
    end

    // every enable and diode field, with random range and trim
    for (int fields = 0; fields < 64; fields++) begin
      word = $urandom(seed);
      {word[17], word[16:15], word[8], word[7:6]} = fields[5:0];
      write_next(word, $sformatf("decode fields %b", fields[5:0]));
    end

    // sclk with cs_n high moves nothing
    for (int i = 0; i < 20; i++) begin
      sdi = i % 2;
      #(HALF_PERIOD) sclk = 1;
      #(HALF_PERIOD) sclk = 0;
    end
    check_applied(applied, "sclk with cs_n high");

    // seeded random words, each read back by the next write
    for (int n = 0; n < words; n++) begin
      word = $urandom(seed);
      write_next(word, $sformatf("random word %0d", n));
    end
    write_next(RESET_WORD, "reset word written");

    // daisy chain: 36 bits, the far register takes the first 18
    begin
      logic [17:0] near_word, far_word;
      near_word = 18'b1_11_1_00111_1_00_0_11000;
      far_word = 18'b0_01_0_10101_1_10_1_01010;
      write_bits({far_word, near_word}, 2 * WORD_BITS, out, far_out);
      check(out[35:18] === applied && out[17:0] === far_word,
            "daisy chain: the near register's word, then the far register's new word on sdo");
      check(far_out[35:18] === far_applied && far_out[17:0] === applied,
            "daisy chain: the far register's word, then the near register's old word on its sdo");
      check_applied(near_word, "daisy chain, near register");
      check({far_a_n, far_b_n, far_p_n} == expected_gates(far_word)
            && {far_lo_a, far_trim_a, far_lo_b, far_trim_b}
               == {far_word[14], far_word[13:9], far_word[5], far_word[4:0]}
            && {far_sleep_a, far_sleep_b} === {!far_word[17], !far_word[8]},
            "daisy chain, far register");
      applied = near_word;
      far_applied = far_word;
    end

    // reset while a word is half shifted, both channels asleep before it
    word = 18'b0_10_0_10000_0_11_0_10000;
    write_next(word, "both asleep");
    cs_n = 0;
    for (int i = 0; i < 9; i++) begin
      sdi = 1;
      #(HALF_PERIOD) sclk = 1;
      #(HALF_PERIOD) sclk = 0;
    end
    rst_n = 0;
    #(HALF_PERIOD);
    cs_n = 1;
    check_applied(RESET_WORD, "reset in the middle of a write");
    far_applied = RESET_WORD;
    #(HALF_PERIOD) rst_n = 1;
    #(2 * HALF_PERIOD);
    write_word(18'h0_0000, RESET_WORD, "first word after a reset");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule

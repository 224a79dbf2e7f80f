// Diode-select register of the channel pair.
// We shift an 18-bit word in on the rising edge of sclk while cs_n is low, MSB first, and
// apply it on the rising edge of cs_n. The word's fields, the decoded switch gates and the
// sleep outputs (high while a channel's en is clear) load on that edge together, into
// flip-flops, so no gate moves at any other time. The chain only moves while cs_n is low,
// so between writes it holds the word applied, and sdo shifts that word out ahead of the
// new one (read-back, and the next register of a daisy chain).
module select_reg (
  input  logic       sclk,
  input  logic       cs_n,
  input  logic       sdi,
  input  logic       rst_n,
  output logic       sdo,
  output logic [3:0] a_n,
  output logic [3:0] b_n,
  output logic [3:0] p_n,
  output logic       lo_a,
  output logic       lo_b,
  output logic [4:0] trim_a,
  output logic [4:0] trim_b,
  output logic       sleep_a,
  output logic       sleep_b
);

  typedef struct packed {
    logic       en;
    logic [1:0] diode;
    logic       lo;
    logic [4:0] trim;
  } channel_t;

  typedef struct packed {
    channel_t a;
    channel_t b;
  } word_t;

  typedef struct packed {
    logic [3:0] a_n;
    logic [3:0] b_n;
    logic [3:0] p_n;
  } gates_t;

  // A on d0, B on d1, high range, mid-scale trim
  localparam word_t RESET_WORD = {
    1'b1, 2'd0, 1'b0, 5'd16,
    1'b1, 2'd1, 1'b0, 5'd16
  };

  // Diode k goes to A when A is enabled and names it, to B when B is enabled and names it
  // and A does not take it, and to park otherwise. Gates are active low.
  function automatic gates_t decode(word_t word);
    logic [3:0] to_a, to_b;
    for (int k = 0; k < 4; k++) begin
      to_a[k] = word.a.en && word.a.diode == 2'(k);
      to_b[k] = word.b.en && word.b.diode == 2'(k) && !to_a[k];
    end
    return {~to_a, ~to_b, to_a | to_b};
  endfunction

  // a channel whose en is clear sleeps
  function automatic logic [1:0] asleep(word_t word);
    return {!word.a.en, !word.b.en};
  endfunction

  word_t      chain;
  word_t      applied;
  gates_t     gates;
  logic [1:0] sleep;

  // shift chain
  always_ff @(posedge sclk or negedge rst_n) begin
    if (!rst_n)
      chain <= RESET_WORD;
    else if (!cs_n)
      chain <= {chain[$bits(word_t)-2:0], sdi};
  end

  // applied word, switch gates and sleep
  always_ff @(posedge cs_n or negedge rst_n) begin
    if (!rst_n) begin
      applied <= RESET_WORD;
      gates   <= decode(RESET_WORD);
      sleep   <= asleep(RESET_WORD);
    end else begin
      applied <= chain;
      gates   <= decode(chain);
      sleep   <= asleep(chain);
    end
  end

  assign sdo     = chain[$bits(word_t)-1];
  assign a_n     = gates.a_n;
  assign b_n     = gates.b_n;
  assign p_n     = gates.p_n;
  assign lo_a    = applied.a.lo;
  assign lo_b    = applied.b.lo;
  assign trim_a  = applied.a.trim;
  assign trim_b  = applied.b.trim;
  assign sleep_a = sleep[1];
  assign sleep_b = sleep[0];

endmodule

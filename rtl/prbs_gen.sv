// PRBS7 generator of one DQ, sixteen bits a word clock.
module prbs_gen (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [6:0]  seed,
  input  logic        step,
  output logic [15:0] word     // bit 0 goes out first
);

  logic [6:0] state;

  // x^7 + x^6 + 1, one bit a step
  function automatic logic [6:0] advance(input logic [6:0] s, input int bits);
    for (int k = 0; k < bits; k++)
      s = {s[5:0], s[6] ^ s[5]};
    return s;
  endfunction

  always_comb begin
    logic [6:0] s;
    s = state;
    for (int k = 0; k < 16; k++) begin
      word[k] = s[6] ^ s[5];
      s = {s[5:0], s[6] ^ s[5]};
    end
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      state <= 7'h7f;
    else if (load)
      state <= seed;
    else if (step)
      state <= advance(state, 16);

endmodule

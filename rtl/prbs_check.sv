// PRBS7 checker of one DQ at every bit alignment, marking the compared bits in error over 64 received bits.
module prbs_check #(
  parameter int LEAD = 0,                  // received bits ahead of the first one compared, the preamble's toggles
  parameter int LARGEST_ALIGNMENT = LEAD,
  parameter int BITS = 64
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        load,
  input  logic [6:0]  seed,
  input  logic        valid,
  input  logic [15:0] word,
  output logic [LARGEST_ALIGNMENT:0][15:0] mismatch   // at alignment a, received bit k against sent bit k + a - LEAD
);

  logic [6:0]  state;
  logic [2:0]  count;
  logic [15:0] compared;
  logic [15 + LARGEST_ALIGNMENT:0] expected;  // sent bits from the one that received bit 0 meets at alignment 0

  localparam int WORDS = (LEAD + BITS + 15) / 16;

  function automatic logic [6:0] advance(input logic [6:0] s, input int bits);
    for (int k = 0; k < bits; k++)
      s = {s[5:0], s[6] ^ s[5]};
    return s;
  endfunction

  // One stream serves every alignment, each reading it from its own offset.
  always_comb begin
    logic [6:0] s;
    s = state;
    for (int k = 0; k < 16 + LARGEST_ALIGNMENT; k++) begin
      expected[k] = s[6] ^ s[5];
      s = {s[5:0], s[6] ^ s[5]};
    end
    for (int k = 0; k < 16; k++)
      compared[k] = 16 * int'(count) + k >= LEAD && 16 * int'(count) + k < LEAD + BITS;
    for (int a = 0; a <= LARGEST_ALIGNMENT; a++)
      mismatch[a] = valid && count < 3'(WORDS) ? (word ^ expected[a +: 16]) & compared : '0;
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state <= 7'h7f;
      count <= '0;
    end else if (load) begin
      // PRBS7 repeats every 127 bits, so a step back of LEAD is a step forward of 127 less that
      state <= advance(seed, 127 - LEAD);
      count <= '0;
    end else if (valid && count < 3'(WORDS)) begin
      state <= advance(state, 16);
      count <= count + 3'd1;
    end

endmodule

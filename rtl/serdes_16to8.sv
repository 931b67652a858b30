// Write 16:8 and read 8:16 between clk_word and clk_ser, eight DQ side by side.
module serdes_16to8 (
  input  logic         clk_word,
  input  logic         clk_ser,
  input  logic         rst_n,
  input  logic         mid,          // clk_ser edge halfway through a clk_word period
  // write
  input  logic [127:0] wr_word,      // DQ d in [16d+15:16d], bit 0 first
  input  logic         wr_valid,
  output logic [63:0]  wr_byte,      // DQ d in [8d+7:8d]
  output logic         drive_en,
  // read
  input  logic [63:0]  rd_byte,
  input  logic         rd_byte_valid,
  input  logic         rd_start,
  output logic [127:0] rd_word,
  output logic         rd_valid
);

  logic [63:0]  first_byte;
  logic         second;
  logic [127:0] paired;
  logic         toggle, toggle_seen;

  function automatic logic [63:0] half(input logic [127:0] w, input logic upper);
    for (int d = 0; d < 8; d++)
      half[8*d +: 8] = upper ? w[16*d + 8 +: 8] : w[16*d +: 8];
  endfunction

  // WRITE
  // The word registered on a clk_word edge is stable over both clk_ser edges that follow: its low
  // byte leaves on the mid edge and its high byte on the next.
  always_ff @(posedge clk_ser or negedge rst_n)
    if (!rst_n) begin
      wr_byte  <= '0;
      drive_en <= 1'b0;
    end else if (mid) begin
      wr_byte  <= wr_valid ? half(wr_word, 1'b0) : '0;
      drive_en <= wr_valid;
    end else
      wr_byte  <= drive_en ? half(wr_word, 1'b1) : '0;

  // READ PAIRING
  always_ff @(posedge clk_ser or negedge rst_n)
    if (!rst_n) begin
      first_byte <= '0;
      second     <= 1'b0;
      paired     <= '0;
      toggle     <= 1'b0;
    end else if (rd_start)
      second <= 1'b0;
    else if (rd_byte_valid) begin
      if (!second)
        first_byte <= rd_byte;
      else begin
        for (int d = 0; d < 8; d++)
          paired[16*d +: 16] <= {rd_byte[8*d +: 8], first_byte[8*d +: 8]};
        toggle <= ~toggle;
      end
      second <= ~second;
    end

  // A pair completes on either clk_ser edge and then holds for a whole clk_word period, so the word
  // clock takes it on the first edge that sees the toggle.
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      toggle_seen <= 1'b0;
      rd_word     <= '0;
      rd_valid    <= 1'b0;
    end else begin
      toggle_seen <= toggle;
      rd_valid    <= toggle != toggle_seen;
      if (toggle != toggle_seen)
        rd_word <= paired;
    end

endmodule

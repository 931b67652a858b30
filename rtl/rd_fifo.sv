// Four-word read FIFO from the strobe divider's clock into clk_ser, read at a fixed count.
module rd_fifo (
  input  logic        rd_clk,
  input  logic        clk_ser,
  input  logic        rst_n,
  input  logic        div_rst,   // strobe divider reset, high between bursts
  input  logic [63:0] rd_data,
  input  logic        start,     // read command: the read address takes the write count
  input  logic        pop,
  output logic [63:0] data,
  output logic [4:0]  written    // words written so far, modulo 32, in clk_ser
);

  logic [63:0] mem [4];
  logic [4:0]  wr_bin, wr_gray;
  logic [4:0]  gray_meta, gray_sync;
  logic [1:0]  rd_addr;
  logic        skip;

  function automatic logic [4:0] to_binary(input logic [4:0] g);
    for (int k = 4; k >= 0; k--)
      to_binary[k] = (k == 4) ? g[4] : to_binary[k + 1] ^ g[k];
  endfunction

  // WRITE SIDE
  // rd_clk rises on the clk_rise edges at which the fall demultiplexer's outputs change, so words are
  // written on its falling edge, two UI later. The first falling edge of a burst comes before any word
  // is complete and writes nothing.
  always_ff @(negedge rd_clk or posedge div_rst)
    if (div_rst)
      skip <= 1'b1;
    else
      skip <= 1'b0;

  always_ff @(negedge rd_clk or negedge rst_n)
    if (!rst_n) begin
      wr_bin  <= '0;
      wr_gray <= '0;
    end else if (!skip) begin
      mem[wr_bin[1:0]] <= rd_data;
      wr_bin  <= wr_bin + 5'd1;
      wr_gray <= (wr_bin + 5'd1) ^ ((wr_bin + 5'd1) >> 1);
    end

  // READ SIDE
  // Reads start at a fixed clk_ser count after the read command and never wait on the pointers, so a
  // delay code cannot move the data by a word. The synchronised pointer only counts the words.
  always_ff @(posedge clk_ser or negedge rst_n)
    if (!rst_n) begin
      rd_addr   <= '0;
      data      <= '0;
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= wr_gray;
      gray_sync <= gray_meta;
      if (start)
        rd_addr <= written[1:0];
      else if (pop) begin
        data    <= mem[rd_addr];
        rd_addr <= rd_addr + 2'd1;
      end
    end

  assign written = to_binary(gray_sync);

endmodule

// Read burst sequencer on clk_ser: read command and the fixed-count FIFO read.
module burst_seq (
  input  logic       clk_ser,
  input  logic       rst_n,
  input  logic       word_tick,      // toggles on every clk_word edge
  input  logic       read_req,       // clk_word pulse
  input  logic       train,          // gate training read: no data is taken
  input  logic [3:0] latency,        // DRAM read latency, clk_ser cycles
  input  logic [3:0] fifo_start,     // first FIFO read, clk_ser cycles after the command
  input  logic [4:0] written,        // FIFO write count
  output logic       mid,
  output logic       rd_cmd,
  output logic       pop,
  output logic       done_toggle,
  output logic [4:0] words           // FIFO words written by the last burst
);

  localparam int BYTES = 10;         // words read of the eleven written, received bits 0 to 79

  logic       tick_seen, busy;
  logic [5:0] count, last;
  logic [4:0] written_at_cmd;

  assign mid  = word_tick != tick_seen;
  assign last = 6'(latency) + 6'd19;   // the flush's last FIFO write has crossed into clk_ser by then

  always_ff @(posedge clk_ser or negedge rst_n)
    if (!rst_n) begin
      tick_seen      <= 1'b0;
      busy           <= 1'b0;
      count          <= '0;
      rd_cmd         <= 1'b0;
      pop            <= 1'b0;
      done_toggle    <= 1'b0;
      words          <= '0;
      written_at_cmd <= '0;
    end else begin
      tick_seen <= word_tick;
      rd_cmd    <= 1'b0;
      pop       <= 1'b0;

      if (!busy && read_req && mid) begin
        busy           <= 1'b1;
        count          <= '0;
        rd_cmd         <= 1'b1;
        written_at_cmd <= written;
      end else if (busy) begin
        count <= count + 6'd1;
        pop   <= !train && (count + 6'd1 >= 6'(fifo_start)) && (count + 6'd1 < 6'(fifo_start) + 6'(BYTES));
        if (count == last) begin
          busy        <= 1'b0;
          words       <= written - written_at_cmd;
          done_toggle <= ~done_toggle;
        end
      end
    end

endmodule

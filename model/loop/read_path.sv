`timescale 1ps / 1ps

// Read and write path around the logic, from the DRAM to the samplers.
module read_path (
  input  logic        clk_ser,
  input  logic        ck800,
  input  int          loaded,
  // write
  input  logic        drive_en,
  input  logic [63:0] wr_byte,
  // read
  input  logic        rd_cmd,
  input  logic        odt_en,
  input  logic        preamp_en,
  input  logic        rcv_en,
  input  logic        div_rst,
  input  logic        flush_en,
  input  logic [5:0]  vref_code,
  input  logic [7:0]  delay_row,
  input  logic [15:0] delay_col,
  input  logic [1:0]  coarse,
  output logic        dqs_rcv,
  output logic        rd_clk,
  output logic [63:0] rd_byte
);
  import loop_pkg::*;

  localparam int BITS = 80;

  // DRAM
  logic [BITS-1:0] stored [8];
  int              write_index;
  logic            drive_seen;

  // STATE OF THE BURST AT THE PAD
  real  data_start;                  // pad time of bit 0 and of the first strobe edge
  logic dqs_driven, dqs_level, noise;
  logic in_preamble, in_postamble;
  logic strobe, strobe_delayed;
  int   edge_count;
  logic [7:0] assembling [8];
  int   lfsr;

  // FIGURES FOR THE BENCH
  int gate_errors, gates_opened, training_gates, bursts, words_in_burst, short_bursts, outside;

  function automatic int units_on(logic [7:0] row, logic [15:0] col);
    int n = 0;
    for (int u = 0; u < 127; u++) begin
      int r = u / 16;
      int c = u % 16;
      if (row[r] && (col[c] || (r < 7 && row[r + 1])))
        n++;
    end
    return n;
  endfunction

  function automatic logic random_bit();
    lfsr = {lfsr[29:0], lfsr[30] ^ lfsr[27]};
    return lfsr[0];
  endfunction

  initial begin
    lfsr = 31'h2545f491;
    dqs_driven = 1'b0;
    dqs_level = 1'b0;
    noise = 1'b0;
    in_preamble = 1'b0;
    in_postamble = 1'b0;
    strobe_delayed = 1'b0;
    edge_count = 0;
    rd_clk = 1'b0;
    rd_byte = '0;
    write_index = 0;
    drive_seen = 1'b0;
    gate_errors = 0;
    gates_opened = 0;
    training_gates = 0;
    bursts = 0;
    words_in_burst = 0;
    short_bursts = 0;
    outside = 0;
    data_start = -1.0e9;
    for (int d = 0; d < 8; d++) begin
      stored[d] = '0;
      assembling[d] = '0;
    end
  end

  // WRITE: the DRAM keeps the bytes of the last write burst
  always @(posedge clk_ser) begin
    if (drive_en) begin
      if (!drive_seen)
        write_index = 0;
      if (write_index < BITS / 8)
        for (int d = 0; d < 8; d++)
          stored[d][8 * write_index +: 8] = wr_byte[8 * d +: 8];
      write_index++;
    end
    drive_seen = drive_en;
  end

  // READ BURST: preamble low, 80 edges with the data, postamble low, then undriven
  always @(posedge clk_ser) begin
    if (rd_cmd && loaded != 0) begin
      fork begin
        automatic real start, pre, post;
        start = $realtime + (current.value["latency"] - 1.0) * CLK_SER_PS + current.value["flight_ps"];
        pre   = current.value["preamble_ui"] * UI_PS;
        post  = current.value["postamble_ui"] * UI_PS;
        data_start = start;
        #(start - pre - $realtime);
        dqs_driven  = 1'b1;
        dqs_level   = 1'b0;
        in_preamble = 1'b1;
        #(pre);
        in_preamble = 1'b0;
        for (int k = 0; k < BITS; k++) begin
          dqs_level = (k % 2 == 0);
          #(UI_PS);
        end
        dqs_level    = 1'b0;
        in_postamble = 1'b1;
        #(post);
        in_postamble = 1'b0;
        dqs_driven   = 1'b0;
      end join_none
    end
  end

  // undriven strobe reads as noise while the receiver is enabled
  always begin
    wait (rcv_en && !dqs_driven);
    noise = random_bit();
    #97;
  end

  assign dqs_rcv = rcv_en && (dqs_driven ? dqs_level : noise);

  // TURNAROUND AND GATE CHECKS
  // A training read opens the gate early with the dividers held in reset; only data reads are checked.
  always @(posedge rcv_en) begin
    if (div_rst)
      training_gates++;
    else begin
      gates_opened++;
      if (!in_preamble || !odt_en || !preamp_en || drive_en) begin
        gate_errors++;
        $display("%t gate opened outside the static preamble or before the turnaround (preamble %0d odt %0d preamp %0d drive %0d)",
                 $realtime, in_preamble, odt_en, preamp_en, drive_en);
      end
    end
  end

  always @(negedge rcv_en)
    if (!div_rst && !in_postamble) begin
      gate_errors++;
      $display("%t gate closed outside the postamble", $realtime);
    end

  always @(negedge div_rst)
    if (rcv_en) begin
      gate_errors++;
      $display("%t divider reset released with the gate open", $realtime);
    end

  // STROBE PATH: flush edges join after the receiver, ahead of the delay line
  assign strobe = dqs_rcv || (flush_en && ck800);

  always @(strobe) begin
    automatic logic level = strobe;
    automatic real  delay = current == null ? 0.0 : current.strobe_delay(int'(coarse), units_on(delay_row, delay_col));
    fork begin
      #(delay);
      strobe_delayed = level;
    end join_none
  end

  // DIVIDERS, SAMPLERS AND DEMULTIPLEXERS
  always @(posedge div_rst) begin
    if (bursts > 0 && words_in_burst != BITS / 8)
      short_bursts++;
    edge_count = 0;
    rd_clk = 1'b0;
  end

  always @(negedge div_rst) begin
    bursts++;
    words_in_burst = 0;
  end

  always @(strobe_delayed) begin
    if (!div_rst && loaded != 0) begin
      real offset, vref;
      int  bit_index;
      vref = current.vref_mv(int'(vref_code));
      offset = $realtime - data_start - current.value["eye_left_ps"];
      bit_index = offset < 0.0 ? -1 : int'($floor(offset / UI_PS));
      offset = $realtime - data_start - bit_index * UI_PS;
      for (int d = 0; d < 8; d++) begin
        logic decision;
        if (bit_index < 0 || bit_index >= BITS)
          decision = random_bit();
        else if (current.in_eye(offset, vref))
          decision = stored[d][bit_index];
        else begin
          decision = !stored[d][bit_index];
          if (edge_count < 64)
            outside++;
        end
        assembling[d][edge_count % 8] = decision;
      end
      if (edge_count % 8 == 7)
        for (int d = 0; d < 8; d++)
          rd_byte[8 * d +: 8] = assembling[d];
      if (edge_count > 0 && edge_count % 8 == 0) begin
        rd_clk = 1'b1;
        words_in_burst++;
      end else if (edge_count % 8 == 4)
        rd_clk = 1'b0;
      edge_count++;
    end
  end

endmodule

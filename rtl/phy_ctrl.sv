// Controller logic of the DQ byte slice.
module phy_ctrl (
  input  logic        clk_word,      // 100 MHz
  input  logic        clk_ser,       // 200 MHz, in phase with clk_word
  input  logic        ck800,         // 800 MHz DQ clock of the serialiser tree
  input  logic        rd_clk,        // ck4 of the strobe divider
  input  logic        rst_n,
  // register port, clk_word
  input  logic [3:0]  reg_addr,
  input  logic [15:0] reg_wdata,
  input  logic        reg_write,
  output logic [15:0] reg_rdata,
  // bytes, DQ d in [8d+7:8d], bit 0 first on the wire
  output logic [63:0] wr_byte,
  input  logic [63:0] rd_byte,
  output logic        rd_cmd,
  // direction, termination and read gate
  output logic        drive_en,
  output logic        odt_en,
  output logic        preamp_en,
  output logic        rcv_en,
  output logic        div_rst,
  output logic        flush_en,
  input  logic        dqs_rcv,
  // codes
  output logic [6:0]  pu_code,
  output logic [6:0]  pd_code,
  output logic [5:0]  vref_code,
  output logic [7:0]  delay_row,
  output logic [15:0] delay_col,
  output logic [1:0]  coarse,
  // ZQ replica
  input  logic        zq_cmp,
  output logic        zq_en,
  output logic        zq_sel,
  output logic        zq_chop,
  output logic [6:0]  zq_pu_code,
  output logic [6:0]  zq_pd_code
);

  localparam int DQ = 8;
  localparam int WRITE_WORDS = 5;
  localparam int LARGEST_ALIGNMENT = 3;  // UI
  localparam int READ_TOGGLES = 4;       // strobe edges of the read preamble ahead of bit 0, at least LARGEST_ALIGNMENT
  localparam int GATE_AHEAD = 3;         // UI from the gate opening to the first preamble sample that reads high
  localparam int COARSE_SETTINGS = 2;    // rx_dqs has one coarse bit, so training sweeps two settings

  function automatic logic [6:0] seed(input int dq);
    return 7'(dq * 19 + 1);
  endfunction

  logic        zq_start, train_start, gate_start, write_start, read_start;
  logic        zq_busy, zq_timeout, zq_load;
  logic [6:0]  zq_pu_found, zq_pd_found;
  logic        write_req, read_req, train, read_done;
  logic        sweep, gate_load, read_load, train_busy, gate_fail, centre_closed, centre_fail;
  logic [5:0]  sweep_vref, gate_found, vref_found, vref_reg, gate_pos;
  logic [6:0]  sweep_fine, fine_found, fine_reg, fine;
  logic [1:0]  sweep_coarse, coarse_found, coarse_reg, align_found, align_reg;
  logic [3:0]  latency, fifo_start;
  logic [31:0] samples;
  logic [9:0]  errors [LARGEST_ALIGNMENT + 1];   // one where an alignment had an error
  logic [9:0]  last_errors;
  logic [4:0]  written, words;
  logic        word_tick, mid, pop, byte_valid, done_toggle, done_seen;
  logic        write_go, read_go, wr_valid, read_busy, drive_word, drive_held;
  logic [2:0]  wr_count;
  logic [127:0] wr_word, rd_word;
  logic        rd_valid;
  logic [63:0] fifo_data;
  logic [LARGEST_ALIGNMENT:0][15:0] mismatch [DQ];
  logic [16*DQ-1:0] byte_mismatch [LARGEST_ALIGNMENT + 1];
  logic [16*DQ-1:0] counted_mismatch;
  logic [LARGEST_ALIGNMENT:0] failed;            // an error at that alignment in the last read
  logic [9:0]  error_count;                      // errors at the register's alignment in the last read

  // REGISTERS
  regs u_regs (
    .clk(clk_word), .rst_n, .addr(reg_addr), .wdata(reg_wdata), .write(reg_write), .rdata(reg_rdata),
    .zq_start, .train_start, .gate_start, .write_start, .read_start,
    .zq_load, .zq_pu_in(zq_pu_found), .zq_pd_in(zq_pd_found),
    .gate_load, .gate_in(gate_found),
    .read_load, .vref_in(vref_found), .fine_in(fine_found), .coarse_in(coarse_found), .align_in(align_found),
    .pu_code, .pd_code, .vref(vref_reg), .fine(fine_reg), .coarse(coarse_reg), .align(align_reg),
    .gate_pos, .latency, .fifo_start,
    .zq_busy, .zq_timeout, .read_busy, .train_busy, .gate_fail, .centre_closed, .centre_fail,
    .errors(last_errors), .words
  );

  // ZQ CALIBRATION
  zq_cal u_zq (
    .clk(clk_word), .rst_n, .start(zq_start), .zq_cmp, .zq_en, .zq_sel, .zq_chop,
    .replica_pu(zq_pu_code), .replica_pd(zq_pd_code), .busy(zq_busy), .timeout(zq_timeout),
    .load(zq_load), .pu_code(zq_pu_found), .pd_code(zq_pd_found)
  );

  // READ TRAINING
  read_centring #(
    .LARGEST_ALIGNMENT(LARGEST_ALIGNMENT), .COARSE_SETTINGS(COARSE_SETTINGS), .GATE_AHEAD(GATE_AHEAD)
  ) u_centring (
    .clk(clk_word), .rst_n, .start_train(train_start), .start_gate(gate_start),
    .write_req, .read_req, .train, .read_done, .samples, .errors,
    .sweep, .sweep_vref, .sweep_fine, .sweep_coarse,
    .gate_load, .gate_pos(gate_found),
    .result_load(read_load), .vref(vref_found), .fine(fine_found), .coarse(coarse_found), .align(align_found),
    .busy(train_busy), .gate_fail, .closed(centre_closed), .fail(centre_fail)
  );

  assign vref_code = sweep ? sweep_vref : vref_reg;
  assign fine      = sweep ? sweep_fine : fine_reg;
  assign coarse    = sweep ? sweep_coarse : coarse_reg;

  // row r is on from code 16r, columns fill the highest row reached
  always_comb begin
    for (int r = 0; r < 8; r++)
      delay_row[r] = fine >= 7'(16 * r);
    for (int c = 0; c < 16; c++)
      delay_col[c] = 4'(c) < fine[3:0];
  end

  // BURSTS
  assign write_go = (write_req || write_start) && !wr_valid;
  assign read_go  = read_req || (read_start && !train_busy);

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      word_tick   <= 1'b0;
      wr_valid    <= 1'b0;
      wr_count    <= '0;
      done_seen   <= 1'b0;
      read_done   <= 1'b0;
      read_busy   <= 1'b0;
      last_errors <= '0;
    end else begin
      word_tick <= ~word_tick;
      if (write_go) begin
        wr_valid <= 1'b1;
        wr_count <= '0;
      end else if (wr_valid) begin
        wr_count <= wr_count + 3'd1;
        if (wr_count == 3'(WRITE_WORDS - 1))
          wr_valid <= 1'b0;
      end
      done_seen <= done_toggle;
      read_done <= done_toggle != done_seen;
      if (read_go)
        read_busy <= 1'b1;
      else if (read_done)
        read_busy <= 1'b0;
      if (done_toggle != done_seen)
        last_errors <= error_count;
    end

  genvar d;
  for (d = 0; d < DQ; d++) begin : g_dq
    prbs_gen u_gen (
      .clk(clk_word), .rst_n, .load(write_go), .seed(seed(d)), .step(wr_valid), .word(wr_word[16*d +: 16])
    );
    prbs_check #(.LEAD(READ_TOGGLES), .LARGEST_ALIGNMENT(LARGEST_ALIGNMENT)) u_check (
      .clk(clk_word), .rst_n, .load(read_go), .seed(seed(d)), .valid(rd_valid), .word(rd_word[16*d +: 16]),
      .mismatch(mismatch[d])
    );
  end

  // ERROR MAP
  // Centring asks only whether an alignment had errors, so only the register's alignment is counted.
  function automatic logic [7:0] ones(input logic [16*DQ-1:0] v);
    ones = '0;
    for (int k = 0; k < 16 * DQ; k++)
      ones = ones + 8'(v[k]);
  endfunction

  always_comb begin
    for (int k = 0; k <= LARGEST_ALIGNMENT; k++)
      for (int j = 0; j < DQ; j++)
        byte_mismatch[k][16*j +: 16] = mismatch[j][k];
    counted_mismatch = align_reg <= 2'(LARGEST_ALIGNMENT) ? byte_mismatch[align_reg] : '0;
  end

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      failed      <= '0;
      error_count <= '0;
    end else if (read_go) begin
      failed      <= '0;
      error_count <= '0;
    end else begin
      for (int k = 0; k <= LARGEST_ALIGNMENT; k++)
        failed[k] <= failed[k] || |byte_mismatch[k];
      error_count <= error_count + 10'(ones(counted_mismatch));
    end

  always_comb
    for (int k = 0; k <= LARGEST_ALIGNMENT; k++)
      errors[k] = 10'(failed[k]);

  burst_seq u_burst (
    .clk_ser, .rst_n, .word_tick, .read_req(read_go), .train, .latency, .fifo_start, .written,
    .mid, .rd_cmd, .pop, .done_toggle, .words
  );

  always_ff @(posedge clk_ser or negedge rst_n)
    if (!rst_n)
      byte_valid <= 1'b0;
    else
      byte_valid <= pop;

  serdes_16to8 u_serdes (
    .clk_word, .clk_ser, .rst_n, .mid,
    .wr_word, .wr_valid, .wr_byte, .drive_en(drive_word),
    .rd_byte(fifo_data), .rd_byte_valid(byte_valid), .rd_start(rd_cmd), .rd_word, .rd_valid
  );

  // WRITE POSTAMBLE
  // The serialiser's enable falls on the clk_ser edge after the last byte, as that byte enters the
  // serialiser. The driver is held one clk_ser cycle longer, so the last bit leaves the pad first.
  always_ff @(posedge clk_ser or negedge rst_n)
    if (!rst_n)
      drive_held <= 1'b0;
    else
      drive_held <= drive_word;

  assign drive_en = drive_word || drive_held;

  rd_fifo u_fifo (
    .rd_clk, .clk_ser, .rst_n, .div_rst, .rd_data(rd_byte), .start(rd_cmd), .pop, .data(fifo_data), .written
  );

  // READ GATE
  // The DRAM's read latency runs to the first data bit, so the preamble's toggles come ahead of it.
  // Four toggles keep the window an even number of UI, which the preamble samples need.
  read_gate #(.TOGGLES(READ_TOGGLES), .GATE_AHEAD(GATE_AHEAD)) u_gate (
    .ck800, .rst_n, .rd_cmd, .train, .window((8'(latency - 4'd1) << 3) - 8'(READ_TOGGLES)), .gate_pos, .dqs_rcv,
    .odt_en, .preamp_en, .rcv_en, .div_rst, .flush_en, .samples
  );

endmodule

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
  localparam int WORDS = BITS / 8 + 1;  // FIFO writes a burst: the preamble's toggles push the last bits into an eleventh word

  // DRAM
  logic [BITS-1:0] stored [8];
  int              write_index;
  logic            drive_seen;

  // STATE OF THE BURST AT THE PAD
  real  data_start;                  // pad time of bit 0 and of its strobe edge
  real  first_edge;                  // pad time of the first strobe edge, in the preamble's toggles
  logic dqs_driven, dqs_level, noise;
  logic in_preamble, in_postamble;  // in_preamble: its static part only
  logic gate;                        // rcv_en at the receiver, round_trip_ps after the logic drives it
  logic strobe, strobe_delayed;
  logic flush_held;                  // flush_en as the flush stage's latch holds it
  int   edge_count, flush_pulses, writes;
  logic [7:0] assembling [8], complete [8];
  int   lfsr;

  // VREF AT THE PREAMP INPUTS
  real vref_from, vref_to, vref_changed;

  // FIGURES FOR THE BENCH
  int gate_errors, gates_opened, training_gates, bursts, outside;
  int wrong_bursts;                  // data bursts with other than WORDS FIFO writes, or edges beyond the DRAM's and the flush's
  int last_edges, last_writes;       // of the last data burst
  int turnaround_errors;             // termination or preamps off, or the driver on, over an open data gate
  int odt_turnarounds, preamp_turnarounds;  // data gates after which each enable fell
  logic odt_gate, preamp_gate;       // a data gate has closed since the enable rose
  int unsettled;                     // decisions taken with Vref more than a quarter LSB from its code
  int sampled [BITS];                // strobe edges that sampled each bit of the last data burst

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
    gate = 1'b0;
    strobe_delayed = 1'b0;
    edge_count = 0;
    flush_pulses = 0;
    writes = 0;
    last_edges = 0;
    last_writes = 0;
    rd_clk = 1'b0;
    rd_byte = '0;
    write_index = 0;
    drive_seen = 1'b0;
    gate_errors = 0;
    turnaround_errors = 0;
    odt_turnarounds = 0;
    preamp_turnarounds = 0;
    odt_gate = 1'b0;
    preamp_gate = 1'b0;
    gates_opened = 0;
    training_gates = 0;
    bursts = 0;
    wrong_bursts = 0;
    outside = 0;
    unsettled = 0;
    data_start = -1.0e9;
    first_edge = -1.0e9;
    vref_from = 0.0;
    vref_to = 0.0;
    vref_changed = 0.0;
    for (int d = 0; d < 8; d++) begin
      stored[d] = '0;
      assembling[d] = '0;
      complete[d] = '0;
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

  // READ BURST: static preamble low, preamble toggles, 80 edges with the data, postamble low, then undriven
  // The read latency runs to bit 0. With alignment a, bit 0 is sampled by the toggle a UI ahead of it.
  always @(posedge clk_ser) begin
    if (rd_cmd && loaded != 0) begin
      fork begin
        automatic real start, pre, post;
        automatic int  toggles;
        start   = $realtime + (current.value["latency"] - 1.0) * CLK_SER_PS + current.value["flight_ps"];
        toggles = int'(current.value["preamble_toggle_ui"]);
        pre     = current.value["preamble_ui"] * UI_PS;
        post    = current.value["postamble_ui"] * UI_PS;
        data_start = start;
        first_edge = start - toggles * UI_PS;
        #(first_edge - pre - $realtime);
        dqs_driven  = 1'b1;
        dqs_level   = 1'b0;
        in_preamble = 1'b1;
        #(pre);
        in_preamble = 1'b0;
        for (int k = 0; k < toggles + BITS; k++) begin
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

  // RECEIVER ENABLE
  // The enable reaches the receiver late by the round trip through the routed logic (the dqs_rcv port to
  // its sampling flop and the gate flop to rcv_en), all of it placed on rcv_en. Every check below judges
  // the enable as the receiver sees it.
  always @(rcv_en) begin
    automatic logic level = rcv_en;
    automatic real  delay = current == null ? 0.0 : current.get("round_trip_ps");
    fork begin
      #(delay);
      gate = level;
    end join_none
  end

  // undriven strobe reads as noise while the receiver is enabled
  always begin
    wait (gate && !dqs_driven);
    noise = random_bit();
    #97;
  end

  assign dqs_rcv = gate && (dqs_driven ? dqs_level : noise);

  // TURNAROUND AND GATE CHECKS
  // A training read opens the gate early with the dividers held in reset; only data reads are checked.
  always @(posedge gate) begin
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

  always @(negedge gate)
    if (!div_rst && !in_postamble) begin
      gate_errors++;
      $display("%t gate closed outside the postamble", $realtime);
    end

  always @(negedge div_rst)
    if (gate) begin
      gate_errors++;
      $display("%t divider reset released with the gate open", $realtime);
    end

  // TERMINATION AND PREAMPS OVER A DATA GATE
  // Both enables are on at the gate's opening (checked above), stay on while it is open and fall after it closes.
  always @(posedge odt_en) odt_gate = 1'b0;
  always @(posedge preamp_en) preamp_gate = 1'b0;

  always @(negedge gate)
    if (!div_rst) begin
      odt_gate = odt_en;
      preamp_gate = preamp_en;
    end

  always @(negedge odt_en) begin
    if (gate) begin
      turnaround_errors++;
      $display("%t termination off with the gate open", $realtime);
    end else if (odt_gate)
      odt_turnarounds++;
    odt_gate = 1'b0;
  end

  always @(negedge preamp_en) begin
    if (gate) begin
      turnaround_errors++;
      $display("%t preamps off with the gate open", $realtime);
    end else if (preamp_gate)
      preamp_turnarounds++;
    preamp_gate = 1'b0;
  end

  always @(posedge drive_en)
    if (gate && !div_rst) begin
      turnaround_errors++;
      $display("%t driver on with a data gate open", $realtime);
    end

  // STROBE PATH: flush edges join after the receiver, ahead of the delay line
  // flush_en is latched while ck800 is low, as dqs_flush does, so every flush pulse is a whole ck800
  // high phase whichever ck800 edge flush_en changes on
  always_latch
    if (!ck800)
      flush_held = flush_en;

  assign strobe = dqs_rcv || (flush_held && ck800);

  always @(posedge ck800)
    if (flush_held && !div_rst)
      flush_pulses++;

  always @(strobe) begin
    automatic logic level = strobe;
    automatic real  delay = current == null ? 0.0 : current.strobe_delay(int'(coarse), units_on(delay_row, delay_col));
    fork begin
      #(delay);
      strobe_delayed = level;
    end join_none
  end

  // VREF DAC
  // A first-order step whose time constant brings a 62-code step within a quarter LSB in the
  // settling time of the rx_vref_dac run at the corner.
  function automatic real vref_now();
    real tau = current.value["vref_settle_ns"] * 1000.0 / $ln(4.0 * 62.0);
    return vref_to + (vref_from - vref_to) * $exp(-($realtime - vref_changed) / tau);
  endfunction

  always @(vref_code, loaded)
    if (loaded != 0) begin
      vref_from    = vref_to == 0.0 ? current.vref_mv(int'(vref_code)) : vref_now();
      vref_to      = current.vref_mv(int'(vref_code));
      vref_changed = $realtime;
    end

  // DIVIDERS, SAMPLERS AND DEMULTIPLEXERS
  // Edges count from 0 at the first after the release. rd_clk rises on strobe edges 2, 10, 18 ... (clk_rise
  // edges 2, 6, 10 ...), where the demultiplexers' outputs change to the word completed before, and falls
  // four edges later, so word n is on rd_byte from edge 8n + 10 and written at edge 8n + 14. The first
  // rising edge carries no word and shows the half-filled first rank.
  always @(posedge div_rst) begin
    if (bursts > 0) begin
      last_edges = edge_count;
      last_writes = writes;
      if (writes != WORDS || edge_count != int'(current.value["preamble_toggle_ui"]) + BITS + 2 * flush_pulses)
        wrong_bursts++;
    end
    edge_count = 0;
    rd_clk = 1'b0;
  end

  always @(negedge div_rst) begin
    bursts++;
    flush_pulses = 0;
    writes = 0;
    for (int k = 0; k < BITS; k++)
      sampled[k] = 0;
  end

  always @(strobe_delayed) begin
    if (!div_rst && loaded != 0) begin
      real offset, vref;
      int  bit_index;
      vref = vref_now();
      if ((vref > vref_to ? vref - vref_to : vref_to - vref) > current.vref_lsb_mv() / 4.0)
        unsettled++;
      offset = $realtime - data_start - current.value["eye_left_ps"];
      bit_index = offset < 0.0 ? -1 : int'($floor(offset / UI_PS));
      offset = $realtime - data_start - bit_index * UI_PS;
      if (bit_index >= 0 && bit_index < BITS)
        sampled[bit_index]++;
      for (int d = 0; d < 8; d++) begin
        logic decision;
        if (bit_index < 0 || bit_index >= BITS)
          decision = random_bit();
        else if (current.in_eye(offset, vref))
          decision = stored[d][bit_index];
        else begin
          decision = !stored[d][bit_index];
          outside++;
        end
        assembling[d][edge_count % 8] = decision;
      end

      if (edge_count % 8 == 7)
        complete = assembling;
      if (edge_count % 8 == 2) begin
        for (int d = 0; d < 8; d++)
          for (int k = 0; k < 8; k++)
            rd_byte[8 * d + k] = edge_count < 8 ? random_bit() : complete[d][k];
        rd_clk = 1'b1;
      end else if (edge_count % 8 == 6) begin
        rd_clk = 1'b0;
        if (edge_count > 8)
          writes++;
      end
      edge_count++;
    end
  end

endmodule

`timescale 1ps / 1ps

// Self-checking bench of phy_ctrl closed around the loop models, one case file a run.
module tb_logic;
  import loop_pkg::*;

  localparam logic [3:0] CONTROL = 4'h0, STATUS = 4'h1, ZQ_CODES = 4'h2, VREF = 4'h3, DELAY = 4'h4,
                         GATE = 4'h5, LATENCY = 4'h6, ERRORS = 4'h7, WORDS = 4'h8, SCRATCH = 4'h9,
                         ID = 4'hA;
  localparam int ZQ_CYCLES = 100000;       // clk_word cycles allowed for a calibration
  localparam int TRAIN_CYCLES = 2000000;   // for a whole read training
  localparam int READ_CYCLES = 200;
  localparam int BURST_WORDS = 11;         // FIFO writes of a data burst after the skipped first one
  localparam real CLK_WORD_NS = 10.0;

  logic        clk_word = 1'b0, clk_ser = 1'b0, ck800 = 1'b0, rst_n = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0, reg_rdata;
  logic        reg_write = 1'b0;
  logic [63:0] wr_byte, rd_byte;
  logic        rd_cmd, rd_clk, drive_en, odt_en, preamp_en, rcv_en, div_rst, flush_en, dqs_rcv;
  logic [6:0]  pu_code, pd_code, zq_pu_code, zq_pd_code;
  logic [5:0]  vref_code;
  logic [7:0]  delay_row;
  logic [15:0] delay_col;
  logic [1:0]  coarse;
  logic        zq_cmp, zq_en, zq_sel, zq_chop;
  int          loaded = 0;

  int checks = 0, failures = 0, timeouts_expected = 0;

  phy_ctrl dut (.*);

  zq_replica u_zq (
    .zq_en, .zq_sel, .zq_chop, .pu_code(zq_pu_code), .pd_code(zq_pd_code), .loaded, .zq_cmp
  );

  read_path u_read (
    .clk_ser, .ck800, .loaded, .drive_en, .wr_byte, .rd_cmd, .odt_en, .preamp_en, .rcv_en, .div_rst,
    .flush_en, .vref_code, .delay_row, .delay_col, .coarse, .dqs_rcv, .rd_clk, .rd_byte
  );

  // CLOCKS: rising edges of all three coincide every clk_word period
  initial begin
    int phase = 0;
    forever begin
      #625;
      phase = (phase + 1) % 16;
      ck800    = phase % 2 == 0;
      clk_ser  = phase % 8 < 4;
      clk_word = phase < 8;
    end
  end

  // READ SEQUENCE OF THE LAST BURST, from the clk_ser edge that takes the read command
  realtime command_at = 0.0, enable_at = 0.0, release_at = 0.0;
  realtime odt_on_at = 0.0, odt_off_at = 0.0, preamp_on_at = 0.0, preamp_off_at = 0.0, disable_at = 0.0;
  realtime reset_at = 0.0, flush_on_at = 0.0, flush_off_at = 0.0;

  always @(posedge clk_ser) if (rd_cmd) command_at = $realtime;
  always @(posedge rcv_en) enable_at = $realtime;
  always @(negedge rcv_en) disable_at = $realtime;
  always @(negedge div_rst) release_at = $realtime;
  always @(posedge div_rst) reset_at = $realtime;
  always @(posedge odt_en) odt_on_at = $realtime;
  always @(negedge odt_en) odt_off_at = $realtime;
  always @(posedge preamp_en) preamp_on_at = $realtime;
  always @(negedge preamp_en) preamp_off_at = $realtime;
  always @(posedge flush_en) flush_on_at = $realtime;
  always @(negedge flush_en) flush_off_at = $realtime;

  // END OF THE LAST WRITE: the clk_ser edge that presents its last byte, and drive_en's fall
  realtime last_byte_at = 0.0, drive_off_at = 0.0;

  always @(posedge clk_ser) begin
    #1;
    if (dut.drive_word)
      last_byte_at = $realtime - 1;
  end

  always @(negedge drive_en) drive_off_at = $realtime;

  // WORDS REGISTER AFTER EVERY BURST
  // A training read holds the dividers in reset, so it writes no word.
  int  data_bursts = 0, wrong_words = 0;
  bit  training_burst;
  logic done_level = 1'b0;

  always @(posedge clk_ser) begin
    #1;
    if (dut.rd_cmd)
      training_burst = dut.train;
    if (dut.done_toggle != done_level) begin
      done_level = dut.done_toggle;
      if (!training_burst) begin
        data_bursts++;
        if (dut.words != 5'(BURST_WORDS)) begin
          wrong_words++;
          if (wrong_words <= 4)
            $display("%t data burst %0d wrote %0d words", $realtime, data_bursts, dut.words);
        end
      end else if (dut.words != 0)
        wrong_words++;
    end
  end

  function automatic void check_words();
    check(wrong_words == 0 && data_bursts > 0,
          $sformatf("WORDS reads %0d after every data burst: %0d of %0d data bursts differ, or a training read wrote",
                    BURST_WORDS, wrong_words, data_bursts));
    check(u_read.wrong_bursts == 0,
          $sformatf("%0d of %0d bursts at the dividers not of the DRAM's and the flush's edges and %0d writes (last: %0d edges, %0d writes)",
                    u_read.wrong_bursts, u_read.bursts, BURST_WORDS, u_read.last_edges, u_read.last_writes));
  endfunction

  // REGISTER PORT
  task automatic reg_set(logic [3:0] addr, logic [15:0] data);
    @(negedge clk_word);
    reg_addr  = addr;
    reg_wdata = data;
    reg_write = 1'b1;
    @(negedge clk_word);
    reg_write = 1'b0;
  endtask

  task automatic reg_get(logic [3:0] addr, output logic [15:0] data);
    @(negedge clk_word);
    reg_addr = addr;
    #1;
    data = reg_rdata;
  endtask

  // waits until STATUS & mask is clear, counting clk_word cycles
  task automatic wait_idle(logic [15:0] mask, int cycles, string what, output bit ok);
    logic [15:0] status;
    ok = 1'b0;
    repeat (2) @(negedge clk_word);
    for (int k = 0; k < cycles; k++) begin
      reg_get(STATUS, status);
      if ((status & mask) == 0) begin
        ok = 1'b1;
        return;
      end
    end
    check(1'b0, $sformatf("%s still busy after %0d clk_word cycles", what, cycles));
  endtask

  function automatic void check(bit ok, string what);
    checks++;
    if (ok)
      $display("check pass: %s", what);
    else begin
      failures++;
      $display("check FAIL: %s", what);
    end
  endfunction

  task automatic do_read(output logic [15:0] errors, output logic [15:0] words);
    bit ok;
    reg_set(CONTROL, 16'h0010);
    wait_idle(16'h0008, READ_CYCLES, "read", ok);
    reg_get(ERRORS, errors);
    reg_get(WORDS, words);
  endtask

  // the host waits for the DAC after a Vref write, as read centring does after its own steps
  task automatic vref_write(int code);
    reg_set(VREF, 16'(code));
    #(1500.0 * current.value["vref_settle_ns"]);
  endtask

  // every bit of the burst has exactly one strobe edge, the first and the last included
  function automatic void check_sampled();
    int missed = 0;
    for (int k = 0; k < u_read.BITS; k++)
      if (u_read.sampled[k] != 1)
        missed++;
    check(missed == 0, $sformatf("%0d of bits 0 to %0d of the last burst not sampled by exactly one edge (bit 0 by %0d, bit %0d by %0d)",
                                 missed, u_read.BITS - 1, u_read.sampled[0], u_read.BITS - 1, u_read.sampled[u_read.BITS - 1]));
  endfunction

  // termination and preamps on over every data gate of the run, each falling after its gate closes
  function automatic void check_turnarounds();
    check(u_read.turnaround_errors == 0, $sformatf("%0d turnaround faults over %0d data gates", u_read.turnaround_errors,
                                                   u_read.gates_opened));
    check(u_read.odt_turnarounds == u_read.gates_opened && u_read.preamp_turnarounds == u_read.gates_opened,
          $sformatf("termination and preamps off after %0d and %0d of %0d data gates", u_read.odt_turnarounds,
                    u_read.preamp_turnarounds, u_read.gates_opened));
  endfunction

  task automatic do_write();
    reg_set(CONTROL, 16'h0008);
    repeat (10) @(negedge clk_word);
  endtask

  // EXPECTED READ CENTRE FROM THE MODEL

  int  best_align, best_coarse, best_code, best_width;
  bit  best_closed, best_found;
  int  lo_of [4][4], hi_of [4][4];

  function automatic void expected_centre();
    int best_distance;
    best_found = 1'b0;
    best_closed = 1'b0;
    best_distance = 1000;
    best_width = 0;
    for (int c = 0; c < dut.COARSE_SETTINGS; c++)
      for (int a = 0; a <= dut.LARGEST_ALIGNMENT; a++) begin
        real base = current.strobe_delay(c, 0);
        real step = current.value["fine_step_ps"];
        real from = a * UI_PS + current.value["eye_left_ps"];
        real to = a * UI_PS + current.value["eye_right_ps"];
        int  lo = 128, hi = -1;
        for (int k = 127; k >= 0; k--)
          if (base + k * step > from && base + k * step < to) lo = k;
        for (int k = 0; k < 128; k++)
          if (base + k * step > from && base + k * step < to) hi = k;
        lo_of[c][a] = lo;
        hi_of[c][a] = hi;
      end
    for (int c = 0; c < dut.COARSE_SETTINGS; c++)
      for (int a = 0; a <= dut.LARGEST_ALIGNMENT; a++) begin
        int lo = lo_of[c][a], hi = hi_of[c][a];
        int centre = (lo + hi) / 2;
        int distance = centre > 64 ? centre - 64 : 64 - centre;
        if (lo > 0 && hi < 127 && lo <= hi &&
            (!best_closed || a < best_align || (a == best_align && distance < best_distance))) begin
          best_closed = 1'b1;
          best_found = 1'b1;
          best_align = a;
          best_coarse = c;
          best_code = centre;
          best_distance = distance;
        end
      end
    if (!best_closed)
      for (int c = 0; c < dut.COARSE_SETTINGS; c++)
        for (int a = 0; a <= dut.LARGEST_ALIGNMENT; a++) begin
          int lo = lo_of[c][a], hi = hi_of[c][a];
          if (lo <= hi && hi - lo + 1 > best_width) begin
            best_found = 1'b1;
            best_width = hi - lo + 1;
            best_align = a;
            best_coarse = c;
            best_code = (lo + hi) / 2;
          end
        end
  endfunction

  function automatic int eye_vref_code();
    return int'((current.value["eye_centre_mv"] / 1000.0 / current.value["vddq_v"] - 0.5) * 63.0 / 0.44);
  endfunction

  // gate position that training should find: three UI before the first sample past the first edge
  function automatic int expected_gate(output bit exact);
    real edge_at = 8.0 * UI_PS + current.value["flight_ps"];
    real fraction = edge_at - UI_PS * $floor(edge_at / UI_PS);
    exact = fraction > 2.0 && fraction < UI_PS - 2.0;
    return int'($floor(edge_at / UI_PS)) + 1 - 3;
  endfunction

  // CASES

  // a reference that starts the comparator in its end state must time out before the chopped pass
  bit zq_chopped;
  always @(posedge zq_chop) zq_chopped = 1'b1;

  task automatic zq_case();
    logic [15:0] status, codes;
    bit ok;
    int pu, pd;
    zq_chopped = 1'b0;
    reg_set(CONTROL, 16'h0001);
    wait_idle(16'h0001, ZQ_CYCLES, "ZQ calibration", ok);
    reg_get(STATUS, status);
    reg_get(ZQ_CODES, codes);
    pu = int'(codes[6:0]);
    pd = int'(codes[14:8]);
    $display("zq codes: pull-up %0d, pull-down %0d, time-out %0d", pu, pd, status[1]);
    if (current.outcome == "timeout") begin
      check(status[1] == 1'b1, "time-out raised");
      check(pu == 64 && pd == 64, $sformatf("reset codes kept (%0d, %0d)", pu, pd));
      check(pu_code == 7'd64 && pd_code == 7'd64, "driver codes at the reset codes");
      if (current.pad_v(0) > current.value["vddq_v"] / 2.0)
        check(!zq_chopped, "time-out at the first compare, before the chopped pass");
      if (status[1])
        timeouts_expected++;
    end else begin
      real wait_ns = (dut.u_zq.SETTLE - 1) * CLK_WORD_NS;
      int  settled_pu = current.chopped_cross(1'b0, 0, 1.0e9);
      int  timed_pu = current.chopped_cross(1'b0, 0, wait_ns);
      int  settled_pd, timed_pd;
      $display("zq model passes: pull-up %0d and %0d, pull-down %0d and %0d",
               current.search_cross(1'b0, 1'b0, 0, wait_ns), current.search_cross(1'b0, 1'b1, 0, wait_ns),
               current.search_cross(1'b1, 1'b0, pu, wait_ns), current.search_cross(1'b1, 1'b1, pu, wait_ns));
      check(status[1] == 1'b0, "no time-out");
      check(status[2] == 1'b1, "calibration done");
      check(settled_pu > 0, $sformatf("model has a pull-up crossing (code %0d)", settled_pu));
      check(pu == timed_pu, $sformatf("pull-up code %0d is the model's %0d, decided %.0f ns after each step",
                                      pu, timed_pu, wait_ns));
      check(pu >= settled_pu - 1 && pu <= settled_pu + 1,
            $sformatf("pull-up code %0d within one of the settled crossing %0d", pu, settled_pu));
      settled_pd = current.chopped_cross(1'b1, pu, 1.0e9);
      timed_pd = current.chopped_cross(1'b1, pu, wait_ns);
      check(settled_pd > 0, $sformatf("model has a pull-down crossing (code %0d)", settled_pd));
      check(pd == timed_pd, $sformatf("pull-down code %0d is the model's %0d, decided %.0f ns after each step",
                                      pd, timed_pd, wait_ns));
      check(pd >= settled_pd - 1 && pd <= settled_pd + 1,
            $sformatf("pull-down code %0d within one of the settled crossing %0d", pd, settled_pd));
      check(pu_code == 7'(pu) && pd_code == 7'(pd), "driver codes follow the calibration");
      $display("zq legs at the codes: pull-up %.1f ohm, pull-down %.1f ohm",
               current.leg(current.up_ohm, pu), current.leg(current.down_ohm, pd));
      // a case with an offset of several LSB must show what chopping cancels
      if (current.value["offset_mv"] - current.value["offset_chopped_mv"] > 5.0 ||
          current.value["offset_chopped_mv"] - current.value["offset_mv"] > 5.0) begin
        int direct = current.search_cross(1'b0, 1'b0, 0, 1.0e9);
        int swapped = current.search_cross(1'b0, 1'b1, 0, 1.0e9);
        int moved = direct > swapped ? direct - swapped : swapped - direct;
        check(moved >= 2, $sformatf("the offset puts the plain and chopped pull-up crossings %0d codes apart", moved));
      end
    end
  endtask

  task automatic read_case();
    logic [15:0] status, delay, vref, errors, words;
    bit ok;
    logic [15:0] first_delay, first_vref;
    int fine, crs, aln, vref_expected, lo, hi;
    int trainings = current.value.exists("trainings") ? int'(current.value["trainings"]) : 1;
    for (int k = 0; k < trainings; k++) begin
      reg_set(CONTROL, 16'h0002);
      wait_idle(16'h0010, TRAIN_CYCLES, "read training", ok);
      reg_get(STATUS, status);
      reg_get(DELAY, delay);
      reg_get(VREF, vref);
      if (k == 0) begin
        first_delay = delay;
        first_vref = vref;
      end else
        check(delay == first_delay && vref == first_vref,
              $sformatf("training %0d gives DELAY %04h and VREF %0d as the first did", k + 1, delay, vref));
    end
    fine = int'(delay[6:0]);
    crs = int'(delay[9:8]);
    aln = int'(delay[13:12]);
    expected_centre();
    vref_expected = eye_vref_code();
    $display("trained: vref %0d, coarse %0d, fine %0d, alignment %0d, closed %0d; model: coarse %0d, fine %0d, alignment %0d, closed %0d, vref %0d",
             vref[5:0], crs, fine, aln, status[6], best_coarse, best_code, best_align, best_closed, vref_expected);
    for (int c = 0; c < dut.COARSE_SETTINGS; c++) begin
      string runs = "";
      for (int a = 0; a <= dut.LARGEST_ALIGNMENT; a++)
        runs = {runs, lo_of[c][a] <= hi_of[c][a] ? $sformatf(", alignment %0d codes %0d to %0d", a, lo_of[c][a], hi_of[c][a])
                                                  : $sformatf(", alignment %0d none", a)};
      $display("model at coarse %0d: code-0 delay %.0f ps%s", c, current.strobe_delay(c, 0), runs);
    end
    check(!status[5], "gate trained");
    check(!status[7], "a centre found");
    check(status[8], "codes loaded");
    check(best_found && (current.outcome == "closed") == best_closed, $sformatf("model run is %s as the case says", current.outcome));
    check(status[6] == (current.outcome == "closed"), $sformatf("logic centred a %s run", current.outcome));
    check(aln == best_align, $sformatf("alignment %0d is %0d", aln, best_align));
    lo = lo_of[crs][aln];
    hi = hi_of[crs][aln];
    check(lo <= hi && fine >= (lo + hi) / 2 - 2 && fine <= (lo + hi) / 2 + 2,
          $sformatf("fine code %0d within two of the run centre %0d at coarse %0d", fine, (lo + hi) / 2, crs));
    if (best_closed) begin
      int mine = (lo + hi) / 2;
      int theirs = best_code;
      int d_mine = mine > 64 ? mine - 64 : 64 - mine;
      int d_best = theirs > 64 ? theirs - 64 : 64 - theirs;
      check(lo > 0 && hi < 127 && d_mine <= d_best + 2, $sformatf("coarse %0d holds a closed run nearest mid-sweep", crs));
    end else
      check(hi - lo + 1 >= best_width - 2, $sformatf("coarse %0d holds the widest clipped run", crs));
    check(int'(vref[5:0]) >= vref_expected - 2 && int'(vref[5:0]) <= vref_expected + 2,
          $sformatf("Vref code %0d within two codes of the eye centre %0d", vref[5:0], vref_expected));
    check(vref_code == vref[5:0], $sformatf("Vref code %0d on the DAC is the register's", vref_code));
    do_read(errors, words);
    check(errors == 0, $sformatf("read at the trained codes: %0d errors", errors));
    check(words == BURST_WORDS, $sformatf("read at the trained codes: %0d words", words));
    check(u_read.gate_errors == 0, $sformatf("%0d gates out of the preamble or postamble in %0d", u_read.gate_errors, u_read.gates_opened));
    check(u_read.unsettled == 0, $sformatf("%0d decisions before Vref settled", u_read.unsettled));
    check_words();
    check_sampled();
    check_turnarounds();
  endtask

  task automatic gate_case();
    logic [15:0] status, gate, errors, words;
    bit ok, exact;
    int want;
    do_write();
    reg_set(CONTROL, 16'h0004);
    wait_idle(16'h0010, 10000, "gate training", ok);
    reg_get(STATUS, status);
    reg_get(GATE, gate);
    want = expected_gate(exact);
    check(!status[5], "gate trained");
    check(u_read.training_gates == 8, $sformatf("%0d training reads", u_read.training_gates));
    check(exact ? int'(gate[5:0]) == want : (int'(gate[5:0]) == want || int'(gate[5:0]) == want - 1),
          $sformatf("gate position %0d, model %0d", gate[5:0], want));
    vref_write(eye_vref_code());
    for (int c = 0; c < 4; c++)
      for (int k = 0; k < 3; k++) begin
        int code = k == 0 ? 0 : (k == 1 ? 64 : 127);
        reg_set(DELAY, 16'(c << 8 | code));
        do_read(errors, words);
        check(words == BURST_WORDS, $sformatf("coarse %0d fine %0d: %0d words", c, code, words));
      end
    check(u_read.gate_errors == 0, $sformatf("%0d gates out of the preamble or postamble in %0d", u_read.gate_errors, u_read.gates_opened));
    check(u_read.gates_opened == 12, $sformatf("%0d data gates opened", u_read.gates_opened));
    check_words();
    check_turnarounds();
  endtask

  task automatic prbs_case();
    logic [15:0] status, errors, words;
    bit ok;
    int outside_before;
    expected_centre();
    check(best_found, "model has an eye to read at");
    do_write();
    reg_set(CONTROL, 16'h0004);
    wait_idle(16'h0010, 10000, "gate training", ok);
    vref_write(eye_vref_code());
    reg_set(DELAY, 16'(best_align << 12 | best_coarse << 8 | best_code));
    outside_before = u_read.outside;
    do_read(errors, words);
    check(errors == 0 && u_read.outside == outside_before, $sformatf("clean loop: %0d errors, model %0d", errors, u_read.outside - outside_before));
    check(words == BURST_WORDS, $sformatf("%0d words", words));
    u_read.stored[3][10] = ~u_read.stored[3][10];
    do_read(errors, words);
    check(errors == 1, $sformatf("one bit flipped on DQ3: %0d errors", errors));
    u_read.stored[6][40] = ~u_read.stored[6][40];
    do_read(errors, words);
    check(errors == 2, $sformatf("a second on DQ6: %0d errors", errors));
    reg_set(DELAY, 16'(((best_align + 1) % (dut.LARGEST_ALIGNMENT + 1)) << 12 | best_coarse << 8 | best_code));
    do_read(errors, words);
    check(errors > 20, $sformatf("compare at the wrong alignment: %0d errors", errors));
    check(u_read.gate_errors == 0, $sformatf("%0d gates out of the preamble or postamble", u_read.gate_errors));
    check(u_read.unsettled == 0, $sformatf("%0d decisions before Vref settled", u_read.unsettled));
    check_words();
    check_turnarounds();
  endtask

  // Read training at a corner: no outcome is expected, the codes and the gate times are printed for the bench.
  task automatic train_case();
    logic [15:0] status, delay, vref, errors, words;
    bit ok;
    reg_set(CONTROL, 16'h0002);
    wait_idle(16'h0010, TRAIN_CYCLES, "read training", ok);
    reg_get(STATUS, status);
    reg_get(DELAY, delay);
    reg_get(VREF, vref);
    $display("trained: vref %0d, coarse %0d, fine %0d, alignment %0d, closed %0d",
             vref[5:0], delay[9:8], delay[6:0], delay[13:12], status[6]);
    check(!status[5], "gate trained");
    check(!status[7], "a centre found");
    check(status[8], "codes loaded");
    do_read(errors, words);
    check(errors == 0, $sformatf("read at the trained codes: %0d errors", errors));
    check(words == BURST_WORDS, $sformatf("read at the trained codes: %0d words", words));
    check(u_read.gate_errors == 0, $sformatf("%0d gates out of the preamble or postamble in %0d", u_read.gate_errors, u_read.gates_opened));
    check(u_read.unsettled == 0, $sformatf("%0d decisions before Vref settled", u_read.unsettled));
    check_words();
    check_sampled();
    check_turnarounds();
    check(enable_at > command_at && release_at > command_at, "last read opened the gate and released the dividers");
    check(command_at < odt_on_at && odt_on_at < odt_off_at && command_at < preamp_on_at && preamp_on_at < preamp_off_at &&
          enable_at < disable_at && release_at < reset_at && command_at < flush_on_at && flush_on_at < flush_off_at,
          "last read raised and dropped every enable of its sequence");
    check(last_byte_at > 0.0 && drive_off_at > last_byte_at, "a write of this run ended");
    $display("read gate: receiver enable %.1f ps, divider release %.1f ps, first strobe edge %.1f ps after the read command",
             enable_at - command_at, release_at - command_at, u_read.first_edge - command_at);
    $display("first data bit %.1f ps after the read command, %0d UI of preamble toggles ahead of it",
             u_read.data_start - command_at, dut.READ_TOGGLES);
    $display("read sequence: odt_en %.1f to %.1f ps, preamp_en %.1f to %.1f ps, rcv_en %.1f to %.1f ps, div_rst low %.1f to %.1f ps, flush_en %.1f to %.1f ps after the read command; drive_en falls %.1f ps after the clk_ser edge of the last write byte",
             odt_on_at - command_at, odt_off_at - command_at, preamp_on_at - command_at, preamp_off_at - command_at,
             enable_at - command_at, disable_at - command_at, release_at - command_at, reset_at - command_at,
             flush_on_at - command_at, flush_off_at - command_at, drive_off_at - last_byte_at);
  endtask

  task automatic regs_case();
    logic [15:0] value;
    logic [15:0] resets [11];
    logic [15:0] masks [11];
    resets = '{16'h0000, 16'h0000, 16'h4040, 16'h001c, 16'h0000, 16'h0004, 16'h0096,
               16'h0000, 16'h0000, 16'h0000, 16'h0100};
    masks = '{16'h0000, 16'h0000, 16'h7f7f, 16'h003f, 16'h337f, 16'h003f, 16'h00ff,
              16'h0000, 16'h0000, 16'hffff, 16'h0000};
    for (int a = 0; a < 11; a++) begin
      reg_get(4'(a), value);
      check(value == resets[a], $sformatf("register %0d resets to %04h (%04h)", a, resets[a], value));
    end
    check(pu_code == 7'd64 && pd_code == 7'd64 && vref_code == 6'd28 && coarse == 2'd0, "codes out at reset");
    for (int k = 0; k < 2; k++) begin
      logic [15:0] pattern;
      pattern = k == 0 ? 16'ha5a5 : 16'h5a5a;
      for (int a = 1; a < 11; a++) begin
        if (a == 6) continue;          // latency is written below with usable values
        reg_set(4'(a), pattern);
        reg_get(4'(a), value);
        check(value == (masks[a] != 0 ? (pattern & masks[a]) : resets[a]),
              $sformatf("register %0d after writing %04h reads %04h", a, pattern, value));
      end
    end
    reg_set(LATENCY, 16'h0085);
    reg_get(LATENCY, value);
    check(value == 16'h0085, $sformatf("latency register reads %04h", value));
    reg_set(ZQ_CODES, 16'h1b6e);
    check(pu_code == 7'h6e && pd_code == 7'h1b, "driver codes follow ZQ_CODES");
    reg_set(VREF, 16'h0021);
    check(vref_code == 6'h21, "Vref code follows VREF");
    for (int code = 0; code < 128; code++) begin
      bit same = 1'b1;
      reg_set(DELAY, 16'(2 << 8 | code));
      for (int r = 0; r < 8; r++) same &= delay_row[r] == (code >= 16 * r);
      for (int c = 0; c < 16; c++) same &= delay_col[c] == (c < code % 16);
      if (!same || u_read.units_on(delay_row, delay_col) != code || coarse != 2'd2)
        check(1'b0, $sformatf("fine code %0d drives %02h/%04h, %0d units", code, delay_row, delay_col,
                              u_read.units_on(delay_row, delay_col)));
    end
    check(1'b1, "fine codes 0 to 127 switch on as many unit caps, row and column as the delay line decodes them");
  endtask

  initial begin
    string path;
    if (!$value$plusargs("case=%s", path))
      $fatal(1, "logic bench: no +case=FILE");
    current = new(path);
    if (!current.load())
      $fatal(1, "logic bench: case %s rejected", path);
    if (current.kind != "zq" && current.kind != "regs" && int'(current.value["preamble_toggle_ui"]) != dut.READ_TOGGLES)
      $fatal(1, "logic bench: case %s has %0d UI of preamble toggles, the logic expects %0d",
             path, int'(current.value["preamble_toggle_ui"]), dut.READ_TOGGLES);
    loaded = 1;
    $display("case %s (%s) from %s", current.name, current.kind, path);

    repeat (10) @(posedge clk_word);
    rst_n = 1'b1;
    repeat (10) @(posedge clk_word);
    if (current.kind != "regs") begin
      reg_set(LATENCY, 16'((int'(current.value["latency"]) + 3) << 4 | int'(current.value["latency"])));
    end

    case (current.kind)
      "zq":   zq_case();
      "read": read_case();
      "gate": gate_case();
      "prbs": prbs_case();
      "regs": regs_case();
      "train": train_case();
      default: ;
    endcase

    $display("case %s: %s, %0d checks, %0d failed, %0d time-outs raised where expected",
             current.name, failures == 0 ? "pass" : "FAIL", checks, failures, timeouts_expected);
    $display("result %s checks=%0d failures=%0d zq_timeouts=%0d", current.name, checks, failures, timeouts_expected);
    $finish;
  end

endmodule

// Read gate, turnaround enables, divider reset and flush on ck800 in steps of one UI, and the preamble samples for gate training.
module read_gate #(
  parameter int TOGGLES = 0,         // UI of strobe edges in the preamble ahead of the first data bit
  parameter int GATE_AHEAD = 3       // UI from the gate opening to the first preamble sample that reads high
) (
  input  logic        ck800,
  input  logic        rst_n,
  input  logic        rd_cmd,        // one clk_ser cycle, whose edges coincide with ck800 rising edges
  input  logic        train,
  input  logic [7:0]  window,        // UI from the command to the first preamble sample
  input  logic [5:0]  gate_pos,      // UI from the first preamble sample to the gate opening
  input  logic        dqs_rcv,       // receiver output ahead of the delay line
  output logic        odt_en,
  output logic        preamp_en,
  output logic        rcv_en,
  output logic        div_rst,
  output logic        flush_en,
  output logic [31:0] samples        // receiver level at each UI of the window, gated open throughout
);

  localparam int BURST  = TOGGLES + 80;  // UI of strobe edges a burst, preamble toggles included
  localparam int SPAN   = 32;        // UI sampled in training
  localparam int LEAD   = 2;         // UI from the divider release to the gate
  localparam int FLUSH  = 12;        // UI of flush, six ck800 pulses after the DRAM's last edge
  localparam int DRAIN  = 12;        // UI for the flush edges to leave the longest delay setting
  localparam int FINISH = 160;       // UI after the window start when the timer stops
  localparam int AHEAD  = 3;         // UI from the termination and preamps on to the window start

  logic [9:0] ui, ui_next;           // position of a rising ck800 edge, UI after the command edge
  logic       cmd_seen, running, fresh, active_next;
  logic [9:0] open_at, close_at, release_at, hold_at, flush_at, stop_at, on_at, off_at;
  logic       gate_rise, gate_fall, release_rise, release_fall, flush_rise, flush_fall, on_rise, on_fall;
  logic       sample_rise, sample_fall, dqs_rise, dqs_fall;
  logic [15:0] even_samples, odd_samples;

  // SPANS
  localparam int GATE = 0, RELEASE = 1, FLUSHING = 2, ON = 3, SAMPLE = 4, SPANS = 5;
  logic [9:0] from_at [SPANS], to_at [SPANS];
  logic [9:0] set_ui [SPANS], clear_ui [SPANS], stop_ui;
  logic       span_on [SPANS], at_start [SPANS];
  logic       span [SPANS];

  assign fresh       = rd_cmd && !cmd_seen;
  assign ui_next     = fresh ? 10'd2 : ui + 10'd2;
  assign active_next = fresh || (running && ui != stop_ui);

  assign open_at    = train ? 10'(window) - 10'(LEAD) : 10'(window) + 10'(gate_pos);
  assign close_at   = train ? 10'(window) + 10'(SPAN) : open_at + 10'(GATE_AHEAD + BURST);
  assign release_at = open_at - 10'(LEAD);
  assign flush_at   = close_at;
  assign hold_at    = close_at + 10'(FLUSH + DRAIN);
  assign stop_at    = 10'(window) + 10'(FINISH);

  // Termination and preamps stay on through the drain, then off at the parity of their turn-on, so that
  // one copy carries the whole interval.
  assign on_at  = 10'(window) - 10'(AHEAD);
  assign off_at = hold_at + 10'(hold_at[0] ^ on_at[0]);

  // Each span runs between even UI on the rising flop, and its falling copy runs one UI later. An interval
  // [from, to) is one copy when both ends have the same parity, and the union or the overlap of the two
  // copies when they differ. The preamble samples start at the first rising edge at or after the window.
  function automatic logic [9:0] even_below(input logic [9:0] u);
    return {u[9:1], 1'b0};
  endfunction

  function automatic logic [9:0] even_above(input logic [9:0] u);
    return even_below(u + 10'd1);
  endfunction

  always_comb begin
    from_at[GATE]     = even_below(open_at);
    to_at[GATE]       = even_below(close_at);
    from_at[RELEASE]  = even_below(release_at);
    to_at[RELEASE]    = even_below(hold_at);
    from_at[FLUSHING] = even_below(flush_at);
    to_at[FLUSHING]   = even_below(flush_at + 10'(FLUSH));
    from_at[ON]       = even_below(on_at);
    to_at[ON]         = even_below(off_at);
    from_at[SAMPLE]   = even_above(10'(window));
    to_at[SAMPLE]     = even_above(10'(window) + 10'(SPAN));
  end

  // POINTS
  // The settings hold while the gate idles, so each span's ends are registered every cycle and the UI
  // count meets them by equality: the adders and comparators stay out of the cycle that follows rd_cmd.
  always_ff @(posedge ck800 or negedge rst_n)
    if (!rst_n) begin
      stop_ui <= '0;
      for (int s = 0; s < SPANS; s++) begin
        set_ui[s]   <= '0;
        clear_ui[s] <= '0;
        span_on[s]  <= 1'b0;
        at_start[s] <= 1'b0;
      end
    end else begin
      stop_ui <= even_above(stop_at) - 10'd2;
      for (int s = 0; s < SPANS; s++) begin
        set_ui[s]   <= from_at[s] - 10'd2;
        clear_ui[s] <= to_at[s] - 10'd2;
        at_start[s] <= from_at[s] <= 10'd2 && to_at[s] > 10'd2;
      end
      span_on[GATE]     <= 1'b1;
      span_on[RELEASE]  <= !train;
      span_on[FLUSHING] <= !train;
      span_on[ON]       <= 1'b1;
      span_on[SAMPLE]   <= train;
    end

  // RISING EDGES
  always_ff @(posedge ck800 or negedge rst_n)
    if (!rst_n) begin
      cmd_seen     <= 1'b0;
      running      <= 1'b0;
      ui           <= '0;
      dqs_rise     <= 1'b0;
      even_samples <= '0;
      for (int s = 0; s < SPANS; s++)
        span[s] <= 1'b0;
    end else begin
      cmd_seen <= rd_cmd;
      running  <= active_next;
      if (active_next)
        ui <= ui_next;
      for (int s = 0; s < SPANS; s++)
        if (!active_next || !span_on[s])
          span[s] <= 1'b0;
        else if (fresh)
          span[s] <= at_start[s];
        else if (ui == clear_ui[s])
          span[s] <= 1'b0;
        else if (ui == set_ui[s])
          span[s] <= 1'b1;

      // each sample is shifted in one cycle after it is taken, when its UI is known to lie in the window
      dqs_rise <= dqs_rcv;
      if (sample_rise)
        even_samples <= {dqs_rise, even_samples[15:1]};
    end

  assign gate_rise    = span[GATE];
  assign release_rise = span[RELEASE];
  assign flush_rise   = span[FLUSHING];
  assign on_rise      = span[ON];
  assign sample_rise  = span[SAMPLE];

  // FALLING EDGES
  always_ff @(negedge ck800 or negedge rst_n)
    if (!rst_n) begin
      gate_fall    <= 1'b0;
      release_fall <= 1'b0;
      flush_fall   <= 1'b0;
      on_fall      <= 1'b0;
      sample_fall  <= 1'b0;
      dqs_fall     <= 1'b0;
      odd_samples  <= '0;
    end else begin
      gate_fall    <= gate_rise;
      release_fall <= release_rise;
      flush_fall   <= flush_rise;
      on_fall      <= on_rise;
      sample_fall  <= sample_rise;
      dqs_fall     <= dqs_rcv;
      if (sample_fall)
        odd_samples <= {dqs_fall, odd_samples[15:1]};
    end

  // OUTPUTS
  // The parities select for the whole burst, and the two copies never change on the same edge, so the
  // outputs cannot glitch.
  function automatic logic interval(input logic rise, input logic fall, input logic from_odd, input logic to_odd);
    case ({from_odd, to_odd})
      2'b00:   return rise;
      2'b11:   return fall;
      2'b01:   return rise || fall;
      default: return rise && fall;
    endcase
  endfunction

  assign odt_en    = interval(on_rise, on_fall, on_at[0], off_at[0]);
  assign preamp_en = odt_en;
  assign rcv_en    = interval(gate_rise, gate_fall, open_at[0], close_at[0]);
  assign div_rst   = !interval(release_rise, release_fall, release_at[0], hold_at[0]);
  assign flush_en  = interval(flush_rise, flush_fall, flush_at[0], flush_at[0]);

  always_comb
    for (int k = 0; k < SPAN / 2; k++) begin
      samples[2 * k]     = even_samples[k];
      samples[2 * k + 1] = odd_samples[k];
    end

endmodule

// Read gate, turnaround enables, divider reset and flush on ck800 in steps of one UI, and the preamble samples for gate training.
module read_gate #(
  parameter int TOGGLES = 0          // UI of strobe edges in the preamble ahead of the first data bit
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
  localparam int LEAD   = 2;         // UI from the divider release to the gate, and from the gate to the first edge
  localparam int FLUSH  = 6;         // UI of flush, three ck800 pulses after the DRAM's last edge
  localparam int DRAIN  = 12;        // UI for the flush edges to leave the longest delay setting
  localparam int FINISH = 160;       // UI after the window start when the timer stops
  localparam int AHEAD  = 3;         // UI from the termination and preamps on to the window start

  logic [9:0] ui, ui_next;           // position of a rising ck800 edge, UI after the command edge
  logic       cmd_seen, running, fresh, active_next;
  logic [9:0] open_at, close_at, release_at, hold_at, flush_at, stop_at, on_at, off_at;
  logic       gate_rise, gate_fall, release_rise, release_fall, flush_rise, flush_fall, on_rise, on_fall;
  logic [15:0] even_samples, odd_samples;

  assign fresh       = rd_cmd && !cmd_seen;
  assign ui_next     = fresh ? 10'd2 : ui + 10'd2;
  assign active_next = fresh || (running && ui_next < stop_at);

  assign open_at    = train ? 10'(window) - 10'(LEAD) : 10'(window) + 10'(gate_pos);
  assign close_at   = train ? 10'(window) + 10'(SPAN) : open_at + 10'(LEAD + BURST);
  assign release_at = open_at - 10'(LEAD);
  assign flush_at   = close_at;
  assign hold_at    = close_at + 10'(FLUSH + DRAIN);
  assign stop_at    = 10'(window) + 10'(FINISH);

  // Termination and preamps stay on through the drain, then off at the parity of their turn-on, so that
  // one copy carries the whole interval.
  assign on_at  = 10'(window) - 10'(AHEAD);
  assign off_at = hold_at + 10'(hold_at[0] ^ on_at[0]);

  // An interval [from, to) of even length starts on a rising edge, or on the falling edge one UI after it.
  function automatic logic in_span(input logic [9:0] u, input logic [9:0] from, input logic [9:0] to);
    return u >= {from[9:1], 1'b0} && u < {to[9:1], 1'b0};
  endfunction

  // RISING EDGES
  always_ff @(posedge ck800 or negedge rst_n)
    if (!rst_n) begin
      cmd_seen     <= 1'b0;
      running      <= 1'b0;
      ui           <= '0;
      gate_rise    <= 1'b0;
      release_rise <= 1'b0;
      flush_rise   <= 1'b0;
      on_rise      <= 1'b0;
      even_samples <= '0;
    end else begin
      cmd_seen     <= rd_cmd;
      running      <= active_next;
      if (active_next)
        ui <= ui_next;
      gate_rise    <= active_next && in_span(ui_next, open_at, close_at);
      release_rise <= active_next && !train && in_span(ui_next, release_at, hold_at);
      flush_rise   <= active_next && !train && in_span(ui_next, flush_at, flush_at + 10'(FLUSH));
      on_rise      <= active_next && in_span(ui_next, on_at, off_at);
      if (active_next && train && ui_next >= 10'(window) && ui_next < 10'(window) + 10'(SPAN))
        even_samples[4'((ui_next - 10'(window)) >> 1)] <= dqs_rcv;
    end

  // FALLING EDGES
  always_ff @(negedge ck800 or negedge rst_n)
    if (!rst_n) begin
      gate_fall    <= 1'b0;
      release_fall <= 1'b0;
      flush_fall   <= 1'b0;
      on_fall      <= 1'b0;
      odd_samples  <= '0;
    end else begin
      gate_fall    <= gate_rise;
      release_fall <= release_rise;
      flush_fall   <= flush_rise;
      on_fall      <= on_rise;
      if (running && train && ui >= 10'(window) && ui < 10'(window) + 10'(SPAN))
        odd_samples[4'((ui - 10'(window)) >> 1)] <= dqs_rcv;
    end

  // The odd-UI copy is selected by a setting that holds for the whole burst, so the mux cannot glitch.
  assign odt_en    = on_at[0]      ? on_fall      : on_rise;
  assign preamp_en = odt_en;
  assign rcv_en    = open_at[0]    ? gate_fall    : gate_rise;
  assign div_rst   = !(release_at[0] ? release_fall : release_rise);
  assign flush_en  = flush_at[0]   ? flush_fall   : flush_rise;

  always_comb
    for (int k = 0; k < SPAN / 2; k++) begin
      samples[2 * k]     = even_samples[k];
      samples[2 * k + 1] = odd_samples[k];
    end

endmodule

// Read training: gate on the undelayed preamble, then the Vref by delay error map per coarse setting and alignment.
module read_centring #(
  parameter int LARGEST_ALIGNMENT = 3,
  parameter int COARSE_SETTINGS = 2,
  parameter int GATE_AHEAD = 3       // UI from the gate opening to the first sample past the first edge
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start_train,   // write the pattern, train the gate, centre
  input  logic        start_gate,    // train the gate only
  output logic        write_req,
  output logic        read_req,
  output logic        train,         // the read in flight is a gate training read
  input  logic        read_done,
  input  logic [31:0] samples,
  input  logic [9:0]  errors [LARGEST_ALIGNMENT + 1],  // non-zero where the last read failed at that alignment
  output logic        sweep,         // the codes below drive the slice
  output logic [5:0]  sweep_vref,
  output logic [6:0]  sweep_fine,
  output logic [1:0]  sweep_coarse,
  output logic        gate_load,
  output logic [5:0]  gate_pos,
  output logic        result_load,
  output logic [5:0]  vref,
  output logic [6:0]  fine,
  output logic [1:0]  coarse,
  output logic [1:0]  align,
  output logic        busy,
  output logic        gate_fail,
  output logic        closed,        // centre taken from a run closed at both ends
  output logic        fail           // no passing point at any setting
);

  localparam int GATE_READS = 8;
  localparam int WRITE_WAIT = 12;    // clk_word cycles for a write burst to leave
  localparam int ALIGNMENTS = LARGEST_ALIGNMENT + 1;
  // clk_word cycles after a Vref change before the next read: rx_vref_dac with the byte's thirteen
  // decoupling units a DQ settles in 49 us after the step from row 31 to row 0 and in 19 us
  // after a row step (ss), and training stops below 1.25 times that
  localparam int VREF_JUMP_WAIT = 7500;
  localparam int VREF_ROW_WAIT = 3000;
  localparam logic [6:0] LAST = 7'd127;
  localparam logic [6:0] MIDDLE = 7'd64;

  typedef enum logic [3:0] {
    IDLE, WRITE, GATE_READ, GATE_WAIT, GATE_PICK, POINT, POINT_WAIT, ROW_END,
    CENTRE_SETUP, CENTRE_POINT, CENTRE_WAIT, CANDIDATE, FINISH, SETTLE
  } state_t;

  state_t      state, after;         // after: the state that follows a Vref settling wait
  logic [12:0] settle;
  logic        centring;             // a full training, not the gate alone
  logic [3:0]  count;
  logic [31:0] ones, zeros;
  logic [4:0]  row;
  logic [6:0]  code;
  logic [1:0]  fix_align;            // alignment of a centre-row sweep

  // RUNS OF THE ROW IN SWEEP, ONE SET PER ALIGNMENT
  logic       in_run    [ALIGNMENTS];
  logic [6:0] run_start [ALIGNMENTS];
  logic       an_valid  [ALIGNMENTS];  // widest run, clipped or not
  logic [6:0] an_start  [ALIGNMENTS];
  logic [6:0] an_end    [ALIGNMENTS];

  // ROWS OF THE COARSE SETTING IN SWEEP
  logic       an_seen   [ALIGNMENTS];
  logic [4:0] an_first  [ALIGNMENTS];
  logic [4:0] an_last   [ALIGNMENTS];

  // BEST CANDIDATES
  logic       bc_valid;
  logic [1:0] bc_align, bc_coarse;
  logic [4:0] bc_row;
  logic [6:0] bc_code, bc_dist;
  logic       bf_valid;
  logic [1:0] bf_align, bf_coarse;
  logic [4:0] bf_row;
  logic [6:0] bf_code;
  logic [7:0] bf_width;

  logic [5:0] edge_pos;
  logic       edge_found;

  assign busy = state != IDLE;

  // first sampled UI that reads high on every training read after one that reads low on every one
  always_comb begin
    edge_found = 1'b0;
    edge_pos   = '0;
    for (int p = 31; p >= 1; p--)
      if (ones[p] && zeros[p - 1]) begin
        edge_found = 1'b1;
        edge_pos   = 6'(p);
      end
  end

  function automatic logic [6:0] distance(input logic [6:0] a, input logic [6:0] b);
    return a > b ? a - b : b - a;
  endfunction

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= IDLE;
      after        <= IDLE;
      settle       <= '0;
      centring     <= 1'b0;
      count        <= '0;
      ones         <= '0;
      zeros        <= '0;
      row          <= '0;
      code         <= '0;
      fix_align    <= '0;
      write_req    <= 1'b0;
      read_req     <= 1'b0;
      train        <= 1'b0;
      sweep        <= 1'b0;
      sweep_vref   <= '0;
      sweep_fine   <= '0;
      sweep_coarse <= '0;
      gate_load    <= 1'b0;
      gate_pos     <= '0;
      result_load  <= 1'b0;
      vref         <= '0;
      fine         <= '0;
      coarse       <= '0;
      align        <= '0;
      gate_fail    <= 1'b0;
      closed       <= 1'b0;
      fail         <= 1'b0;
      bc_valid     <= 1'b0;
      bc_align     <= '0;
      bc_coarse    <= '0;
      bc_row       <= '0;
      bc_code      <= '0;
      bc_dist      <= '0;
      bf_valid     <= 1'b0;
      bf_align     <= '0;
      bf_coarse    <= '0;
      bf_row       <= '0;
      bf_code      <= '0;
      bf_width     <= '0;
      for (int a = 0; a < ALIGNMENTS; a++) begin
        in_run[a]    <= 1'b0;
        run_start[a] <= '0;
        an_valid[a]  <= 1'b0;
        an_start[a]  <= '0;
        an_end[a]    <= '0;
        an_seen[a]   <= 1'b0;
        an_first[a]  <= '0;
        an_last[a]   <= '0;
      end
    end else begin
      write_req   <= 1'b0;
      read_req    <= 1'b0;
      gate_load   <= 1'b0;
      result_load <= 1'b0;

      case (state)
        IDLE:
          if (start_train || start_gate) begin
            centring  <= start_train;
            gate_fail <= 1'b0;
            fail      <= 1'b0;
            closed    <= 1'b0;
            count     <= '0;
            if (start_train) begin
              write_req <= 1'b1;
              state     <= WRITE;
            end else
              state <= GATE_READ;
            ones  <= '1;
            zeros <= '1;
          end

        WRITE:
          if (count == 4'(WRITE_WAIT)) begin
            count <= '0;
            state <= GATE_READ;
          end else
            count <= count + 4'd1;

        // GATE
        GATE_READ: begin
          train    <= 1'b1;
          read_req <= 1'b1;
          state    <= GATE_WAIT;
        end

        GATE_WAIT:
          if (read_done) begin
            ones  <= ones & samples;
            zeros <= zeros & ~samples;
            count <= count + 4'd1;
            if (count == 4'(GATE_READS - 1))
              state <= GATE_PICK;
            else
              state <= GATE_READ;
          end

        // The gate opens two to three UI before the first edge, wherever the edge falls in its UI, so that the
        // receiver enable's round trip through the routed logic still lands in the static preamble.
        GATE_PICK: begin
          train <= 1'b0;
          if (edge_found && edge_pos >= 6'(GATE_AHEAD)) begin
            gate_pos  <= edge_pos - 6'(GATE_AHEAD);
            gate_load <= 1'b1;
            if (centring) begin
              sweep        <= 1'b1;
              sweep_coarse <= '0;
              row          <= '0;
              code         <= '0;
              bc_valid     <= 1'b0;
              bf_valid     <= 1'b0;
              for (int a = 0; a < ALIGNMENTS; a++) begin
                an_seen[a]  <= 1'b0;
                in_run[a]   <= 1'b0;
                an_valid[a] <= 1'b0;
              end
              state        <= POINT;
            end else
              state <= IDLE;
          end else begin
            gate_fail <= 1'b1;
            fail      <= centring;
            state     <= IDLE;
          end
        end

        // ERROR MAP
        // The first point of a row follows a Vref step, so it waits for the DAC to settle.
        POINT: begin
          sweep_vref <= {row, 1'b0};
          sweep_fine <= code;
          if (code == '0) begin
            settle <= row == '0 ? 13'(VREF_JUMP_WAIT) : 13'(VREF_ROW_WAIT);
            after  <= POINT_WAIT;
            state  <= SETTLE;
          end else begin
            read_req <= 1'b1;
            state    <= POINT_WAIT;
          end
        end

        POINT_WAIT, CENTRE_WAIT:
          if (read_done) begin
            for (int a = 0; a < ALIGNMENTS; a++)
              if (state == POINT_WAIT || 2'(a) == fix_align) begin
                logic       pass, ends;
                logic [6:0] first, last;
                logic [7:0] width;
                pass  = errors[a] == '0;
                ends  = 1'b0;
                first = in_run[a] ? run_start[a] : code;
                last  = code;
                if (pass && code == LAST)
                  ends = 1'b1;
                else if (!pass && in_run[a]) begin
                  ends = 1'b1;
                  last = code - 7'd1;
                end
                if (pass && !in_run[a])
                  run_start[a] <= code;
                in_run[a] <= pass && code != LAST;
                width = 8'(last) - 8'(first) + 8'd1;
                if (ends) begin
                  if (!an_valid[a] || width > 8'(an_end[a]) - 8'(an_start[a]) + 8'd1) begin
                    an_valid[a] <= 1'b1;
                    an_start[a] <= first;
                    an_end[a]   <= last;
                  end
                end
              end
            if (code != LAST)
              code <= code + 7'd1;
            case ({state == POINT_WAIT, code == LAST})
              2'b11:   state <= ROW_END;
              2'b10:   state <= POINT;
              2'b01:   state <= CANDIDATE;
              default: state <= CENTRE_POINT;
            endcase
          end

        ROW_END: begin
          for (int a = 0; a < ALIGNMENTS; a++) begin
            if (an_valid[a]) begin
              if (!an_seen[a])
                an_first[a] <= row;
              an_last[a] <= row;
              an_seen[a] <= 1'b1;
            end
            in_run[a]   <= 1'b0;
            an_valid[a] <= 1'b0;
          end
          code <= '0;
          if (row == 5'd31) begin
            fix_align <= '0;
            state     <= CENTRE_SETUP;
          end else begin
            row   <= row + 5'd1;
            state <= POINT;
          end
        end

        // CENTRE ROW OF EACH ALIGNMENT, SWEPT AGAIN
        // The Vref centre is the middle of the rows that pass at all. Whether its run is closed is judged
        // on that row, because near the eye's top and bottom a clipped eye narrows into closed runs.
        CENTRE_SETUP: begin
          code <= '0;
          for (int a = 0; a < ALIGNMENTS; a++) begin
            in_run[a]   <= 1'b0;
            an_valid[a] <= 1'b0;
          end
          if (an_seen[fix_align]) begin
            row   <= 5'((6'(an_first[fix_align]) + 6'(an_last[fix_align])) >> 1);
            state <= CENTRE_POINT;
          end else
            state <= CANDIDATE;
        end

        CENTRE_POINT: begin
          sweep_vref <= {row, 1'b0};
          sweep_fine <= code;
          if (code == '0) begin
            settle <= 13'(VREF_JUMP_WAIT);
            after  <= CENTRE_WAIT;
            state  <= SETTLE;
          end else begin
            read_req <= 1'b1;
            state    <= CENTRE_WAIT;
          end
        end

        // VREF SETTLING
        SETTLE:
          if (settle != '0)
            settle <= settle - 13'd1;
          else begin
            read_req <= after != IDLE;
            state    <= after;
          end

        // earliest closed alignment, then the centre farthest from the sweep's ends; else the widest run
        CANDIDATE: begin
          if (an_valid[fix_align] && an_start[fix_align] != 7'd0 && an_end[fix_align] != LAST) begin
            logic [6:0] centre;
            centre = 7'((8'(an_start[fix_align]) + 8'(an_end[fix_align])) >> 1);
            if (!bc_valid || fix_align < bc_align || (fix_align == bc_align && distance(centre, MIDDLE) < bc_dist)) begin
              bc_valid  <= 1'b1;
              bc_align  <= fix_align;
              bc_coarse <= sweep_coarse;
              bc_row    <= row;
              bc_code   <= centre;
              bc_dist   <= distance(centre, MIDDLE);
            end
          end else if (an_valid[fix_align]) begin
            logic [7:0] width;
            width = 8'(an_end[fix_align]) - 8'(an_start[fix_align]) + 8'd1;
            if (!bf_valid || width > bf_width) begin
              bf_valid  <= 1'b1;
              bf_align  <= fix_align;
              bf_coarse <= sweep_coarse;
              bf_row    <= row;
              bf_code   <= 7'((8'(an_start[fix_align]) + 8'(an_end[fix_align])) >> 1);
              bf_width  <= width;
            end
          end
          if (fix_align != 2'(LARGEST_ALIGNMENT)) begin
            fix_align <= fix_align + 2'd1;
            state     <= CENTRE_SETUP;
          end else if (sweep_coarse != 2'(COARSE_SETTINGS - 1)) begin
            for (int a = 0; a < ALIGNMENTS; a++) begin
              an_seen[a]  <= 1'b0;
              in_run[a]   <= 1'b0;
              an_valid[a] <= 1'b0;
            end
            sweep_coarse <= sweep_coarse + 2'd1;
            row          <= '0;
            code         <= '0;
            state        <= POINT;
          end else
            state <= FINISH;
        end

        FINISH: begin
          sweep <= 1'b0;
          for (int a = 0; a < ALIGNMENTS; a++)
            an_seen[a] <= 1'b0;
          if (bc_valid) begin
            closed      <= 1'b1;
            vref        <= {bc_row, 1'b0};
            fine        <= bc_code;
            coarse      <= bc_coarse;
            align       <= bc_align;
            result_load <= 1'b1;
          end else if (bf_valid) begin
            vref        <= {bf_row, 1'b0};
            fine        <= bf_code;
            coarse      <= bf_coarse;
            align       <= bf_align;
            result_load <= 1'b1;
          end else
            fail <= 1'b1;

          // busy holds until Vref has settled at the trained or the register code
          settle <= 13'(VREF_JUMP_WAIT);
          after  <= IDLE;
          state  <= SETTLE;
        end

        default: state <= IDLE;
      endcase
    end

endmodule

// Control, status, code and count registers of the slice on clk_word.
module regs (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [3:0]  addr,
  input  logic [15:0] wdata,
  input  logic        write,
  output logic [15:0] rdata,
  // commands
  output logic        zq_start,
  output logic        train_start,
  output logic        gate_start,
  output logic        write_start,
  output logic        read_start,
  // codes
  input  logic        zq_load,
  input  logic [6:0]  zq_pu_in,
  input  logic [6:0]  zq_pd_in,
  input  logic        gate_load,
  input  logic [5:0]  gate_in,
  input  logic        read_load,
  input  logic [5:0]  vref_in,
  input  logic [6:0]  fine_in,
  input  logic [1:0]  coarse_in,
  input  logic [1:0]  align_in,
  output logic [6:0]  pu_code,
  output logic [6:0]  pd_code,
  output logic [5:0]  vref,
  output logic [6:0]  fine,
  output logic [1:0]  coarse,
  output logic [1:0]  align,
  output logic [5:0]  gate_pos,
  output logic [3:0]  latency,
  output logic [3:0]  fifo_start,
  // status and counts
  input  logic        zq_busy,
  input  logic        zq_timeout,
  input  logic        read_busy,
  input  logic        train_busy,
  input  logic        gate_fail,
  input  logic        centre_closed,
  input  logic        centre_fail,
  input  logic [9:0]  errors,
  input  logic [4:0]  words
);

  localparam logic [3:0] CONTROL = 4'h0, STATUS = 4'h1, ZQ_CODES = 4'h2, VREF = 4'h3, DELAY = 4'h4,
                         GATE = 4'h5, LATENCY = 4'h6, ERRORS = 4'h7, WORDS = 4'h8, SCRATCH = 4'h9,
                         ID = 4'hA;
  localparam logic [15:0] VERSION = 16'h0100;

  logic        zq_done, trained;
  logic [15:0] scratch;

  assign zq_start    = write && addr == CONTROL && wdata[0];
  assign train_start = write && addr == CONTROL && wdata[1];
  assign gate_start  = write && addr == CONTROL && wdata[2];
  assign write_start = write && addr == CONTROL && wdata[3];
  assign read_start  = write && addr == CONTROL && wdata[4];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      pu_code    <= 7'd64;
      pd_code    <= 7'd64;
      vref       <= 6'd28;           // 69.6 % of VDDQ, near the POD eye centre
      fine       <= '0;
      coarse     <= '0;
      align      <= '0;
      gate_pos   <= 6'd4;
      latency    <= 4'd6;
      fifo_start <= 4'd9;
      scratch    <= '0;
      zq_done    <= 1'b0;
      trained    <= 1'b0;
    end else begin
      if (zq_start)
        zq_done <= 1'b0;
      if (train_start)
        trained <= 1'b0;

      if (write)
        case (addr)
          ZQ_CODES: begin
            pu_code <= wdata[6:0];
            pd_code <= wdata[14:8];
          end
          VREF:     vref <= wdata[5:0];
          DELAY: begin
            fine   <= wdata[6:0];
            coarse <= wdata[9:8];
            align  <= wdata[13:12];
          end
          GATE:     gate_pos <= wdata[5:0];
          LATENCY: begin
            latency    <= wdata[3:0];
            fifo_start <= wdata[7:4];
          end
          SCRATCH:  scratch <= wdata;
          default: ;
        endcase

      // results of the engines land after any host write of the same cycle
      if (zq_load) begin
        pu_code <= zq_pu_in;
        pd_code <= zq_pd_in;
        zq_done <= 1'b1;
      end
      if (gate_load)
        gate_pos <= gate_in;
      if (read_load) begin
        vref    <= vref_in;
        fine    <= fine_in;
        coarse  <= coarse_in;
        align   <= align_in;
        trained <= 1'b1;
      end
    end

  always_comb
    case (addr)
      STATUS:   rdata = {7'd0, trained, centre_fail, centre_closed, gate_fail, train_busy,
                         read_busy, zq_done, zq_timeout, zq_busy};
      ZQ_CODES: rdata = {1'b0, pd_code, 1'b0, pu_code};
      VREF:     rdata = {10'd0, vref};
      DELAY:    rdata = {2'd0, align, 2'd0, coarse, 1'b0, fine};
      GATE:     rdata = {10'd0, gate_pos};
      LATENCY:  rdata = {8'd0, fifo_start, latency};
      ERRORS:   rdata = {6'd0, errors};
      WORDS:    rdata = {11'd0, words};
      SCRATCH:  rdata = scratch;
      ID:       rdata = VERSION;
      default:  rdata = '0;
    endcase

endmodule

`timescale 1ps / 1ps

// Reset test of phy_ctrl: every output known during reset and after its release with idle inputs.
module tb_reset;

  logic        clk_word = 1'b0, clk_ser = 1'b0, ck800 = 1'b0, rd_clk = 1'b0, rst_n;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0, reg_rdata;
  logic        reg_write = 1'b0;
  logic [63:0] wr_byte, rd_byte = '0;
  logic        rd_cmd, drive_en, odt_en, preamp_en, rcv_en, div_rst, flush_en, dqs_rcv = 1'b0;
  logic [6:0]  pu_code, pd_code, zq_pu_code, zq_pd_code;
  logic [5:0]  vref_code;
  logic [7:0]  delay_row;
  logic [15:0] delay_col;
  logic [1:0]  coarse;
  logic        zq_cmp = 1'b0, zq_en, zq_sel, zq_chop;
  int          unknown = 0, looked = 0;

  phy_ctrl dut (.*);

  always #625 ck800 = ~ck800;
  always #2500 clk_ser = ~clk_ser;
  always #5000 clk_word = ~clk_word;

  task automatic look(string name, logic [127:0] value, string when);
    looked++;
    if ($isunknown(value)) begin
      unknown++;
      $display("unknown output %s %s: %h", name, when, value);
    end
  endtask

  task automatic look_all(string when);
    look("reg_rdata", 128'(reg_rdata), when);
    look("wr_byte", 128'(wr_byte), when);
    look("rd_cmd", 128'(rd_cmd), when);
    look("drive_en", 128'(drive_en), when);
    look("odt_en", 128'(odt_en), when);
    look("preamp_en", 128'(preamp_en), when);
    look("rcv_en", 128'(rcv_en), when);
    look("div_rst", 128'(div_rst), when);
    look("flush_en", 128'(flush_en), when);
    look("pu_code", 128'(pu_code), when);
    look("pd_code", 128'(pd_code), when);
    look("vref_code", 128'(vref_code), when);
    look("delay_row", 128'(delay_row), when);
    look("delay_col", 128'(delay_col), when);
    look("coarse", 128'(coarse), when);
    look("zq_en", 128'(zq_en), when);
    look("zq_sel", 128'(zq_sel), when);
    look("zq_chop", 128'(zq_chop), when);
    look("zq_pu_code", 128'(zq_pu_code), when);
    look("zq_pd_code", 128'(zq_pd_code), when);
  endtask

  // The reset is asserted from an unknown state, as at power-up, and asynchronously.
  initial begin
    #100;
    rst_n = 1'b0;
    #500;
    look_all("in reset before any clock edge");
    #50000;
    for (int a = 0; a < 16; a++) begin
      reg_addr = 4'(a);
      #10;
      look("reg_rdata", 128'(reg_rdata), $sformatf("at address %0d in reset", a));
    end
    rst_n = 1'b1;
    #100000;
    look_all("100 ns after reset");
    $display("reset test: %0d outputs looked at, %0d unknown", looked, unknown);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule

`timescale 1ps / 1ps

// Two-node ZQ replica with its comparator: pad node against the reference, inner node against a pull-up copy.
module zq_replica (
  input  logic       zq_en,
  input  logic       zq_sel,
  input  logic       zq_chop,
  input  logic [6:0] pu_code,
  input  logic [6:0] pd_code,
  input  int         loaded,         // changes when a new case is loaded
  output logic       zq_cmp
);
  import loop_pkg::*;

  real node, half, plus, minus;

  always @(zq_en or zq_sel or zq_chop or pu_code or pd_code or loaded) begin
    if (current == null || loaded == 0)
      zq_cmp = 1'b0;
    else begin
      half = current.value["vddq_v"] / 2.0;
      if (!zq_en)
        node = 0.0;
      else if (zq_sel)
        node = current.inner_v(int'(pu_code), int'(pd_code));
      else
        node = current.pad_v(int'(pu_code));
      plus  = zq_chop ? half : node;
      minus = zq_chop ? node : half;
      zq_cmp = plus - minus + current.value["offset_mv"] / 1000.0 > 0.0;
    end
  end

endmodule

# Flow: an unpacked array port that Icarus cannot connect

The first version of the shared PRBS checker gave its mismatch bits as an unpacked array port
(`logic [15:0] mismatch [LEAD + 1]`) connected to one row of a two-level unpacked array in
phy_ctrl. Verilator and Yosys accepted it, but Icarus stopped the reset test's build with "Array
slices are not yet supported for continuous assignment", so the logic bench failed.

## Fix

The port is a packed array (`logic [LEAD:0][15:0] mismatch`), and phy_ctrl holds one packed
element a DQ. Icarus builds the reset test again, and the logic bench passed all 35 cases.

# Lane: last written bit cut by the driver turn-off

With the turnaround taken from phy_ctrl, drive_en fell on the clk_ser edge after the one that presents
the last write byte, as serdes_16to8 drives it. Through the serialiser's latency (`TX_LATENCY_UI`) the
slice enables then fell exactly where written bit 63 ends at the serialiser. The data reaches the pad
about 725 ps later than that at tt (bit 0 crosses the middle of the near-end pad 11.55 + 0.725 ns),
while the enables act on the pre-driver directly. The driver therefore turned off as bit 63 started at
the pad, which dipped to 0.77 V instead of 0.41 V.

The lane at tt (`signoff sim signoff/slice.toml lane --corner tt` at 1a45dca) read all 63 bits right
with the read centred 0.018 UI from the eye centre, but counted written bit 63 wrong, and the write
eye folded over the 64 bits closed to 3.3 mV and 0.011 UI.

## Fix

- phy_ctrl holds drive_en one clk_ser cycle after the serialiser's enable falls, a write postamble of
  eight UI, so the driver stays on until the last bit has left the pad at every corner. drive_en now
  falls 16 UI after the clk_ser edge that presents the last byte.
- The lane's read command moves one ck200 cycle later, to the earliest edge whose termination comes on
  after both drivers are off, which adds 8 UI to the transient.

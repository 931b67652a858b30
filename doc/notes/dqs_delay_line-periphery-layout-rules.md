# Delay line periphery: rules met while drawing

The coarse section, the clock drivers and the row-high inverters are drawn by the periphery procs
of the delay line's layout script. Magic's DRC failed three times on their first versions, and
signoff's LVS refused the driver once. Each cause and fix is listed below.

- **Metal1 minimum area (M1.d, 0.09 um²).** The generator gives a 0.3 um NMOS an output strip of
  0.30 by 0.21 um. We frame the row-high cell's NMOS row for 0.5 um and grow the strip downwards to
  0.38 um, which keeps 0.25 um to the vss rail.
- **Metal2 minimum area (M2.d, 0.144 um²).** An input that comes down from Metal3 ends in a
  0.3 um square via pad with no other Metal2. Every input pad is grown by 0.2 um away from the gap's
  middle, towards the device rows, where no other Metal2 runs.
- **FET to tap spacing (pSD.i with pSD.d1, 0.33 um).** With 0.8 um from the PMOS top to the cell
  top, the PMOS was 0.25 um from the well tap under the vdd rail. The frame now leaves 0.9 um.
- **LVS of the driver.** Its schematic holds the three 2 fF estimated wire loads (Cwire_r1, Cwire_f1,
  Cwire_f2), and signoff refuses ideal elements. The drawn driver matches a copy of its netlist
  without them. They come off the schematic once the extracted line is simulated.

Magic's transistor generator takes w for each finger, while the schematic gives the total width
with ng. The placement proc divides the schematic's width by the finger count, so the drivers'
20 um and 10 um devices are drawn as two fingers of 10 um and 5 um.

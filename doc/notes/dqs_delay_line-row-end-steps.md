# dqs_delay_line: the largest steps sat at the row ends

At ss the delay bench gave its largest step at the change from code 15 to 16 (19.74 ps rise,
18.41 ps fall) and the next largest at 31 to 32 (16.5 ps), against 9 to 12 ps for the codes
beside them and 20 ps allowed (clean-clone run of e40b4bc, schematic). The row ends higher up went
the other way, with 111 to 112 at 7.9 ps.

We first took it for a code change that had not settled. At a row end the column bits fall while
the next row bit rises, and the bench reads the new code 450 ps later. A deck of our own
(`benches/delay_settle.py`) held code 15 for eight cycles, changed to 16 as the bench does and held
16 for eight more. The step read on the first cycle after the change was 19.52 / 18.51 ps (rise /
fall) and on the last 19.41 / 18.61 ps, and from 110 over 111 to 113 the first cycle and the held
cycles agreed within 0.17 ps. The row-end steps are therefore a steady-state effect of the decode.

The cause is the switch path of an on cell. In the row that is filling, the bottom plate reaches
ground through the plate switch and the row and column switches in series. Once the row is full it
goes through the plate switch and the next-row switch, and in the full rows the column switch adds
a parallel path whenever its column bit is asserted. With 1.5 um switches (630 ohm each at ss,
105 C) the fifteen cells of row 0 lose 630 ohm at code 16 and each loads its node a little more.
Higher up, the full rows below lose their parallel column paths at each row end, which cancels the
gain and then outweighs it.

The row, column and next-row switches are now 4.5 um, so every path differs by 210 ohm or less.
In the same deck the step from 15 to 16 came to 14.51 / 13.05 ps and from 111 to 112 to
11.10 / 9.87 ps, with the codes beside them at 8.7 to 11.3 ps. 9 um switches brought 15 to 16 to
13.24 ps only. A 1 um plate switch beside the 4.5 um switches gave 12.72 ps, but its larger junction
on every off plate added 106 ps to the delay at code 14, so the plate switch stays at 0.3 um. The rest of the bump, about 4 ps,
did not go with the switch width, and we have not traced it.

With the 4.5 um switches the delay bench at ss gave a largest step of 14.67 ps, at 15 to 16, and
1367 ps of range (signoff sim at 3f6b6f3, schematic). The unit's wiring, estimated at 1 fF on each
bottom plate and 1 fF on each top plate, took the range at ff from 541.7 to 479.5 ps on the schematic,
because an off cell puts its plate's wiring in series with its cap. A 2.6 um cap was tried for it, but
it raised the rise-fall difference to 18.69 ps at ss. The drawn line, with a shield that ties most of
the plate's wiring to its own node, keeps 551.6 ps at ff with the 2.4 um cap, so the cap stays 2.4 um.
The read strobe path document has the table.

# Delay line: the bottom plate's wiring and the range

The first drawn line spanned 449.7 ps from code 0 to code 127 at ff, against 500 ps, where the
schematic gave 530 ps (delay bench, clean-clone run of e40b4bc). Its insertion from DQS was 704 ps.
That run and every run below is the line bench at 1b7698c on the extracted netlist at ff, with the
layout at a7f628b unless named. The bench's version at 2a5d812 gives the same figures on the layout
at 5106915.

To find the cause we reran the line bench at ff on copies of that extracted netlist with one group of
its capacitors removed. These are diagnostic runs of netlists that no layout gives.

| capacitors removed | range, ps | insertion, ps |
|---|---|---|
| none | 449.7 | 704.0 |
| between line nodes | 432.8 | 620.5 |
| on the middle and stack nodes of every unit | 454.9 | 697.4 |
| from every bottom plate to nets other than its node and middle node | 539.9 | 616.9 |
| on the bottom plate, middle and stack nodes of every unit | 533.9 | 597.3 |

The plate's coupling to vss, the code bus and the supplies loads every off cell, so it slows code 0
and leaves code 127, where the plates sit at ground, as it was. The coupling between plates matters
little, because neighbouring off plates move together: with plates 0.8 um apart (1.04 fF between
neighbours, layout 0cbc1e5) the bench gave 448.7 ps (signoff run at 6c08067), and with 0.95 um
(0.86 fF) 449.7 ps.

The fix is a Metal4 shield under each bottom plate, tied to the node through a Metal4 spine down the
column. The plate then couples 1.5 fF to its own node, in parallel with the cap, and about 0.3 fF to
fixed wires. With the shield the range is 545.3 ps and the insertion 810.6 ps (aa3baae, 1.5 um
switches). With the 4.5 um switches of the unit schematic it is 552.8 ps and 870.3 ps (4187c82).

The coupling between line nodes adds delay at every code and a little range, since neighbouring
nodes switch the opposite way. A TopMetal1 strip down the 7 um unit column coupled 11 fF to each
neighbour. With TopMetal1 only over each cap and the Metal4 spine between, it is 8.7 fF, and the
line gives 551.6 ps of range and 826.7 ps of insertion at ff (5106915).

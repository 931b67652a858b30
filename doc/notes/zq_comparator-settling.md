# zq_comparator: slow to settle at small overdrive

The first settling measurement stepped the replica's pull-up code onto the code where the chop-low search
first changes and timed zq_cmp. At tt it took 248 ns for 2.4 mV of overdrive. At ss it did not rise within
1 us and the bench stopped: the ZQ pad at code 61 lies 0.48 mV above vref, and the comparator's own offset
there is 0.43 mV, which leaves about 0.05 mV. A search step can land that close to vref at any corner, so the
replica step gives no bounded figure.

The bench now times the comparator alone, 1 mV past its measured offset, which bounds the wait that the
logic needs for a third of an LSB at ss. The cause of the slow response is the gain stage: its 20u/6u PMOS
gate (about 1 pF with the load's drain) is charged by the pair's differential current, well under 1 uA at
1 mV. A smaller gain-stage PMOS, with the sink retuned for the systematic offset, would speed it up; it has not
been tried.

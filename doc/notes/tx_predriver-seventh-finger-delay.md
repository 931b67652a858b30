# tx_predriver: the seventh finger slows the launch by about 57 ps

With the seventh finger the tx_predriver bench at tt gives 400 ps from d to the pad rising and 418 ps
falling, against 344 and 360 ps with six fingers, and gaps of 151 and 134 ps against 141 and 116 ps
(`signoff sim signoff/slice.toml tx_predriver --corner tt`, commit 78ee19b, schematic).

Cause. Finger 6 is four finger-4 legs per side. Their rsil (1u by 82u each) and drains hang on the pad
whether the finger is on or not, which adds about a third to the rsil area on the pad of each slice, and
their four NAND and four NOR gates add about half again to the load on upgo and dngo_b. The upgo and dngo_b
gates were made 1.5 times larger, which in turn loads x and xd more.

Not fixed yet. Shorter, narrower rsil in finger 6 would cut the pad capacitance at the cost of current
density in that finger; the pre-driver's front (x and xd) could be resized for the larger gates. The lane's
write latency and eye will move with it, and ss and ff have not been rerun.

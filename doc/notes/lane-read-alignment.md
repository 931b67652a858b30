# Lane: reads land one UI late

The strobe path at code 0 already delays clk_rise by about 500 ps after the DQS crossing at the
pad at tt (the strobe notes give 530 ps at tt and 740 ps at ss), while the centre of the first read
bit lies 312 ps after it. The delay sweep in the lane bench therefore places clk_rise at 1.5 UI (code
62 at tt), in the centre of the second bit. The first clk_rise after the divider release then samples
read bit 1, so every byte holds bits 8j + 1 to 8j + 8 and the compare finds no error only at alignment
1. This is the case design-review DR1 foresaw for ss, and it now holds at tt as well.

The DRAM end keeps driving one word past bit 62 (DR7), which also supplies the bit that the last byte
needs at alignment 1. The bench prints `read_alignment_ui` so the alignment of every run is on record.

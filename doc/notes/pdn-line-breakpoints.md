# PDN: lossless lines and breakpoints

With seven neighbour loads, each behind an ngspice T line, the PDN testbench took 217 s for its first
20 ns and got slower as it went (a shorter line delay made it worse still). The T element sets a
breakpoint one delay after every change that it sees at either end, and every reflection from the
200 fF pads and the 60 ohm termination brings new changes, so the breakpoints multiplied with seven
unrelated patterns.

The lines now carry `rel=10`, which sets breakpoints only on larger slope changes. The same 20 ns
took 21 s, and the die VDDQ maximum moved by 10 uV. The 84 ns read burst runs in about 90 s at tt.

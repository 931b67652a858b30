# tx_predriver: break before make by sizing alone overlapped

The first pre-driver relied on skewed gates (strong release, weak engage) to release one side before the
other engaged. A transient at tt showed the base pull-up and pull-down gates crossing half VDDQ within 1 ps
of each other, and since a PMOS turns on well above and an NMOS well below that level, both legs conducted
together on every edge.

The pre-driver now has an interlock. The pull-up legs engage only once the base pull-down gate is low
(upgo = NOR of x and pd_g6) and the pull-down legs only once the base pull-up gate is high (dngo_b = NAND of
the delayed data and pu_g6). Under POD the rising pad edge starts as soon as the pull-down lets go, because
the far-end termination pulls the line up, while the falling edge waits behind the interlock. To keep the
duty cycle, the pull-down release is delayed by two inverters (xd). Rise and fall delays from d to the pad
now differ by 16 ps at tt, 25 ps at ss and 3 ps at ff, with the released side at half swing 100 ps or more
before the other side starts.

* lumped differential tank inductor
* 4 nH across p-n, centre tap ct to the supply. Rs = w L / Q at 2.44 GHz with Q = 10,
* held constant, so Q rises with frequency as a spiral's does below its peak.
.subckt ind_diff p n ct
Lp p xp 2n
Rp xp ct 3.066
Ln n xn 2n
Rn xn ct 3.066
.ends ind_diff

* Pulse-swallow divider, N = 4P + S
.subckt div in p0 p1 s0 s1 out vdd vss

* P = 4 + (p1 p0) for codes 0 to 2 (code 3 gives P = 6), S = (s1 s0) = 0 to 3, so N = 16 to 24.
xpre in mc pclk vdd vss prescaler45
xpc pclk p0 p1 q1 q2b vdd vss pcount
xsc pclk f s0 s1 mc vdd vss scount
xeoc q1 q2b f out vdd vss eoc
.ends

* a node that loses its solution at 0.5 ns, so the transient stops there
V1 c 0 pulse(0 1 0.5n 1p 1p 1n 2n)
R2 c 0 1k
Bring ring 0 V = v(ring)*v(c) + 1 - v(c)
R1 ring 0 1k
.control
set num_threads=1
tran 2p 2n
set wr_singlescale
set wr_vecnames
wrdata start.txt ring
.endc
.end

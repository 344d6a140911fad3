* Generates tests/cases/lock_header.txt: ngspice -b lock_header.sp in tests/cases
vdd vdd 0 0.7
rload vdd 0 7k
vref ref 0 pulse(0 0.7 1n 20p 20p 1.98n 4n)
vfb fb 0 pulse(0 0.7 1.12n 20p 20p 1.98n 4n)
vvc vc 0 sin(0.35 1m 250meg)
rref ref 0 1meg
rfb fb 0 1meg
rvc vc 0 1meg
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5n 9n
wrdata lock_header.txt v(ref) v(fb) v(vc) i(vdd)
.endc
.end

* trameas test: a current step with one time constant, written by wrdata.
* The strobe rises at 20 ns (10 ps edge); the current is 200 uA/V times the
* RC node voltage, tau = 1k * 10p = 10 ns, so it settles to 0.5 LSB
* (0.392 uA) of 200 uA at tau ln(200 / 0.392157) = 62.344 ns after the edge.
Vstb stb 0 PULSE(0 1 20n 10p 10p 1 2)
R1   stb n 1k
C1   n 0 10p
.control
set wr_singlescale
set wr_vecnames
tran 0.1n 200n 0 0.1n
let iout = 200u*v(n)
wrdata settle.txt iout v(stb)
.endc
.end

* trameas test: 0.2 LSB peak of 1 MHz on a 100 uA output, written by wrdata.
* The first microsecond is the settling delay; 5 whole periods follow.
Vrip r 0 SIN(0 1 1meg)
.control
set wr_singlescale
set wr_vecnames
tran 5n 6u 0 5n
let iout = 100u + 0.2*(200u/255)*v(r)
wrdata ripple.txt iout
.endc
.end

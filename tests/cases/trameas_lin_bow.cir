* trameas test: a 256-code sweep with a known bow, written by ngspice's wrdata.
* The code is the swept voltage of Vcode (0 .. 255 V, 1 V a code); the DAC is
* a behavioural current I(k) = I0 + LSB (k + 3.2 k (255 - k) / 65025), whose
* endpoint INL is 3.2 k (255 - k) / 65025: 0.79995 LSB at codes 127 and 128 (a tie),
* and DNL[k] = 3.2 (256 - 2k) / 65025: 0.0125 LSB at code 1.
.param lsb={200u/255} i0=1u
Vcode c 0 DC 0
Vout  out 0 DC 0.6
Bdac  out 0 I = i0 + lsb*(v(c) + 3.2*v(c)*(255 - v(c))/65025)
.control
set wr_singlescale
set wr_vecnames
dc Vcode 0 255 1
* i(vout) flows into Vout's + node, out of the DAC: the sunk current is -i(vout)
let iout = -i(vout)
wrdata lin.txt iout
.endc
.end

* trameas test: the 256-code table gathered from one operating point a code,
* the recipe of a bench that sets the code's bits for each run. Same bowed DAC
* as trameas_lin_bow.cir: INL 3.2 k (255 - k) / 65025, 0.79995 LSB at 127 and 128.
.param lsb={200u/255} i0=1u
Vcode c 0 DC 0
Vout  out 0 DC 0.6
Bdac  out 0 I = i0 + lsb*(v(c) + 3.2*v(c)*(255 - v(c))/65025)
.control
set wr_singlescale
set wr_vecnames
* the table's two vectors live in the const plot, which outlasts each op's plot
let code = vector(256)
let iout = vector(256)
let k = 0
while k < 256
  alter vcode dc = $&k
  op
* i(vout) flows into Vout's + node, out of the DAC: the sunk current is -i(vout)
  let const.iout[k] = -i(vout)
  let k = k + 1
end
setplot const
setscale code
wrdata lin.txt iout
.endc
.end

* settling: a step from code 0 to code 255 at 2 MS/s, settled to 0.5 LSB
* Strobe edges every 500 ns: code 0 at 0.5 us, code 255 at 1.0 us, then code 255 again at
* each edge (the strobe keeps running as it does in use). The time runs from the strobe
* pin's mid-swing at 1.0 us until the output stays within 0.5 LSB of its final value, the
* mean of the last 10 % of the window (to 3 us).
.include spice/trasink_core.spice
.include benches/env_load.spice
.include benches/env_awake.spice
Vdd vdd 0 dc {vdd}
Vcode sd 0 pwl(0 0 0.9u 0 0.9002u {vdd})
Vstb sstb 0 pulse(0 {vdd} 0.5u 200p 200p 0.25u 0.5u)
XBD dd sd vdrv 0 sg13g2_buf_1
XBST stb sstb vdrv 0 sg13g2_buf_1
Xdac vdd 0 iref iout dd dd dd dd dd dd dd dd stb pd en_bias boost en_loop rel_clamp park vgc vgc trasink_core
.control
option klu
save vout#branch v(stb) v(xdac.sum) v(vgc) v(xdac.vg)
tran 1n 3u 0 1n
let iout = i(Vout)
* the event column: the strobe pin from 0.8 us on (low then), so its first rising edge is code 255's
let stb = v(stb) * (time gt 0.8u)
set wr_singlescale
set wr_vecnames
wrdata settle.txt iout stb
meas tran sum_dip_v min v(xdac.sum) from=1u to=1.5u
meas tran sum_v find v(xdac.sum) at=2.9u
meas tran vgc_fs_v find v(vgc) at=2.9u
.endc
.end

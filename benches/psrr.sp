* psrr: full-scale output movement with 20 mV peak on the supply, at 1 MHz and 10 MHz
.include spice/trasink_core.spice
.include benches/env_load.spice
.include benches/env_awake.spice

* supply with the ripple in series, from 3 us
* the drivers keep their own clean source, vdrv
Vdd vdd0 0 dc {vdd}
Vrip1 vdd1 vdd0 dc 0 sin(0 20m 1meg 3u)
Vrip10 vdd vdd1 dc 0 sin(0 0 10meg 3u)

* code 255, loaded by one strobe edge at 0.5 us
Vcode sd 0 dc {vdd}
Vstb sstb 0 pwl(0 0 0.5u 0 0.5002u {vdd} 0.7502u {vdd} 0.7504u 0)
XBD dd sd vdrv 0 sg13g2_buf_1
XBST stb sstb vdrv 0 sg13g2_buf_1

Xdac vdd 0 iref iout dd dd dd dd dd dd dd dd stb pd en_bias boost en_loop rel_clamp park vgc vgc trasink_core

.control
option sparse
save vout#branch
set wr_singlescale
set wr_vecnames

* 1 MHz, 100 points a period
* the post script fits whole periods from 4 us and voids the run unless the mean is code 255
tran 10n 9u 0 10n
let iout = i(Vout)
wrdata ripple1.txt iout

* 10 MHz, 50 points a period
alter @vrip1[sin] = [ 0 0 1meg 3u ]
alter @vrip10[sin] = [ 0 20m 10meg 3u ]
tran 2n 5u 0 2n
let iout = i(Vout)
wrdata ripple10.txt iout
.endc
.end

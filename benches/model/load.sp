* model load: the bench's LED-driver diode, its voltage against the current it carries
Vdd vdd 0 dc {vdd}
.include benches/env_load.spice
Isink ld 0 dc 1u

.control
dc isink 0.2u 260u 0.2u
set wr_singlescale
set wr_vecnames
let vld = v(ld)
wrdata load.txt vld
.endc
.end

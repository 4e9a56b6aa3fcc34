* wakeup: from the power-down release, with the sequencer in the loop, to the mid-scale output settled within 0.5 LSB
.include spice/trasink_core.spice
.include $ROOT/spice/sequencer_cosim.spice
.model sequencer_vvp d_cosim simulation="ivlng" delay=0.1n
+ sim_args=["$ROOT/build/seq/sequencer.vvp"]
Vdd vdd 0 dc {vdd}
Vdrv vdrv 0 dc {vdd}

* reference and load of each macro, as in env_load
Iref1 0 iref1 dc 2u
Rref1 iref1 0 50meg
Cref1 iref1 0 2p
XLD1 ld1 ld1 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
XCLD1 ld1 vdd cap_cmim w=36.5u l=36.5u
Vout ld1 iout1 dc 0
Iref2 0 iref2 dc 2u
Rref2 iref2 0 50meg
Cref2 iref2 0 2p
XLD2 ld2 ld2 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
XCLD2 ld2 vdd cap_cmim w=36.5u l=36.5u
Vout2 ld2 iout2 dc 0

* clock, power-down and strobe
* Both codes are loaded by one strobe edge at 0.3 us, in power-down, and PD falls at 1 us.
* The 8 MHz clock runs only from two periods before the release to four after RDY rises,
* and drives the sequencer's input bridge directly. Its edges reach the RTL alone, whose
* clock gate is closed outside that span, and a buffered clock all through the run would
* take most of the time points.
Vclk clk 0 pwl(0 0
+ 0.8125u 0 0.8127u {vdd} 0.875u {vdd} 0.8752u 0
+ 0.9375u 0 0.9377u {vdd} 1u {vdd} 1.0002u 0
+ 1.0625u 0 1.0627u {vdd} 1.125u {vdd} 1.1252u 0
+ 1.1875u 0 1.1877u {vdd} 1.25u {vdd} 1.2502u 0
+ 1.3125u 0 1.3127u {vdd} 1.375u {vdd} 1.3752u 0
+ 1.4375u 0 1.4377u {vdd} 1.5u {vdd} 1.5002u 0
+ 1.5625u 0 1.5627u {vdd} 1.625u {vdd} 1.6252u 0
+ 1.6875u 0 1.6877u {vdd} 1.75u {vdd} 1.7502u 0
+ 1.8125u 0 1.8127u {vdd} 1.875u {vdd} 1.8752u 0
+ 1.9375u 0 1.9377u {vdd} 2u {vdd} 2.0002u 0
+ 2.0625u 0 2.0627u {vdd} 2.125u {vdd} 2.1252u 0
+ 2.1875u 0 2.1877u {vdd} 2.25u {vdd} 2.2502u 0
+ 2.3125u 0 2.3127u {vdd} 2.375u {vdd} 2.3752u 0
+ 2.4375u 0 2.4377u {vdd} 2.5u {vdd} 2.5002u 0
+ 2.5625u 0 2.5627u {vdd} 2.625u {vdd} 2.6252u 0
+ 2.6875u 0 2.6877u {vdd} 2.75u {vdd} 2.7502u 0
+ 2.8125u 0 2.8127u {vdd} 2.875u {vdd} 2.8752u 0
+ 2.9375u 0 2.9377u {vdd} 3u {vdd} 3.0002u 0
+ 3.0625u 0 3.0627u {vdd} 3.125u {vdd} 3.1252u 0
+ 3.1875u 0 3.1877u {vdd} 3.25u {vdd} 3.2502u 0
+ 3.3125u 0 3.3127u {vdd} 3.375u {vdd} 3.3752u 0)
Vpd spd 0 pwl(0 {vdd} 1u {vdd} 1.0002u 0)
Vstb sstb 0 pwl(0 0 0.3u 0 0.3002u {vdd} 0.5502u {vdd} 0.5504u 0)
Vhi shi 0 dc {vdd}
Vlo slo 0 dc 0
XBPD pd spd vdrv 0 sg13g2_buf_1
XBST stb sstb vdrv 0 sg13g2_buf_1
XBHI dhi shi vdrv 0 sg13g2_buf_1
XBLO dlo slo vdrv 0 sg13g2_buf_1

* one sequencer, two macros
* d_cosim runs one RTL simulation a run, so Xmid (code 128) and Xfs (code 255) share the
* sequencer.
Xseq clk pd en_bias boost en_loop rel_clamp park rdy vdd 0 sequencer_cosim
Xmid vdd 0 iref1 iout1 dlo dlo dlo dlo dlo dlo dlo dhi stb pd en_bias boost en_loop rel_clamp park vgc1 vgc1 trasink_core
Xfs vdd 0 iref2 iout2 dhi dhi dhi dhi dhi dhi dhi dhi stb pd en_bias boost en_loop rel_clamp park vgc2 vgc2 trasink_core

.control
option klu
save vout#branch vout2#branch v(pd) v(park) v(rdy) v(xmid.sum) v(xmid.vx) v(xfs.sum) v(xfs.vx)
tran 1n 7u 0 10n

* sum against vx when park drops
meas tran t_park when v(park)=0.6 fall=1
meas tran sm find v(xmid.sum) at=t_park
meas tran xm find v(xmid.vx) at=t_park
meas tran sf find v(xfs.sum) at=t_park
meas tran xf find v(xfs.vx) at=t_park
meas tran t_rdy when v(rdy)=0.6 rise=1
let d1 = abs(sm - xm)*1000
let d2 = abs(sf - xf)*1000
echo "sum_vx_park_mid_mv = $&d1"
echo "sum_vx_park_fs_mv = $&d2"

* tables for the post script
* it takes the settled value as the mean of the last 10 % of the run
set wr_singlescale
set wr_vecnames
let iout = i(Vout)
let ifs = i(Vout2)
let pdv = v(pd)
wrdata wake.txt iout pdv
wrdata wakefs.txt ifs pdv
.endc
.end

* wakeup: from the power-down release, with the sequencer in the loop, to the mid-scale output settled within 0.5 LSB
.include spice/trasink_core.spice
.include benches/pulse_train.spice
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
Xclk clk 0 pulse_burst v2={vdd} delay=0.8125u width=62.3n period=125n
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

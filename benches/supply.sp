* supply: average supply current less the delivered output, codes 127 and 128 at 2 MS/s
.include spice/trasink_core.spice
.include benches/env_load.spice
.include benches/pulse_train.spice
.include $ROOT/build/seq/sequencer_cells.spice
Vdd vdd 0 dc {vdd}

* sequencer as synthesised transistors
* 8 MHz clock, power-down released at 0.5 us
* The clock's first pulse is the one that ends at the release. Before it every flop is reset
* and the clock gate is closed, so earlier edges would only add time points.
Xsclk sclk 0 pulse_train v2={vdd} delay=437.5n width=62.3n period=125n
Vpd spd 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0)
XBCK clk sclk vdrv 0 sg13g2_buf_1
XBPD pd spd vdrv 0 sg13g2_buf_1
Xseq clk pd en_bias boost en_loop rel_clamp park rdy vdd 0 sequencer_cells

* codes 127 and 128
* They alternate at a strobe edge every 500 ns from t0, so every bit toggles. d7 is high
* for code 128 and d0 to d6 are its complement. The data change 0.25 us before each edge,
* which is 100 ns after the slave latch has closed, because the strobe is high for 150 ns.
.param t0=3u
Xs7 s7 0 pulse_train v2={vdd} delay={t0+0.25u} width={0.5u-200p} period=1u
Xsl sl 0 pulse_train v1={vdd} v2=0 delay={t0+0.25u} width={0.5u-200p} period=1u
Xsstb sstb 0 pulse_train v2={vdd} delay={t0} width=0.15u period=0.5u
XBD7 d7 s7 vdrv 0 sg13g2_buf_1
XBD0 d0 sl vdrv 0 sg13g2_buf_1
XBD1 d1 sl vdrv 0 sg13g2_buf_1
XBD2 d2 sl vdrv 0 sg13g2_buf_1
XBD3 d3 sl vdrv 0 sg13g2_buf_1
XBD4 d4 sl vdrv 0 sg13g2_buf_1
XBD5 d5 sl vdrv 0 sg13g2_buf_1
XBD6 d6 sl vdrv 0 sg13g2_buf_1
XBST stb sstb vdrv 0 sg13g2_buf_1

Xdac vdd 0 iref iout d0 d1 d2 d3 d4 d5 d6 d7 stb pd en_bias boost en_loop rel_clamp park vgc vgc trasink_core

.control
option klu
save vdd#branch vout#branch v(rdy) v(stb)
tran 1n 8u 0 20n

* RDY must rise before the first strobe edge at t0 = 3 us. Otherwise the measure fails,
* and rdy_us, which rests on it, voids the run.
meas tran t_rdy when v(rdy)=0.6 rise=1 to=3u

* supply current less the delivered current
* The load diode is on the macro's VDD, so its current is taken off. The averages span
* four whole periods of the code pattern, eight strobe edges.
meas tran ivdd avg i(Vdd) from=4u to=8u
meas tran iload avg i(Vout) from=4u to=8u
let i_supply_ua = (-ivdd - iload)*1e6
let iout_avg_ua = iload*1e6
let t_rdy_us = t_rdy*1e6
echo "i_supply_ua = $&i_supply_ua"
echo "iout_avg_ua = $&iout_avg_ua"
echo "rdy_us = $&t_rdy_us"

* the post script samples the output 450 ns after every strobe edge and voids the
* run unless each sample is its code within 10 LSB
let iout = i(Vout)
let stb = v(stb)
set wr_singlescale
set wr_vecnames
wrdata codes.txt iout stb
.endc
.end

* supply: average supply current at mid-scale, 2 MS/s, less the delivered output current.
* The macro with its sequencer as synthesised transistors (build/seq/sequencer_cells.spice)
* on the macro's VDD, woken from power-down (PD released at 0.5 us), then codes 127 and 128
* alternating, loaded by the strobe every 500 ns from 3.0 us (every bit toggles at each
* edge). The load diode is on the same VDD source as in the architecture's bench, so
*   i_supply_ua = avg I(VDD) - avg I(IOUT), both over 4.0 us to 8.0 us (four full periods
*   of the code pattern, eight strobe edges).
* CLK 8 MHz and every input through kit buffers on the drivers' own source (vdrv).
.include spice/trasink_core.spice
.include benches/env_load.spice
.include $ROOT/build/seq/sequencer_cells.spice
Vdd vdd 0 dc {vdd}
Vclk sclk 0 pulse(0 {vdd} 62.5n 200p 200p 62.3n 125n)
Vpd spd 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0)
XBCK clk sclk vdrv 0 sg13g2_buf_1
XBPD pd spd vdrv 0 sg13g2_buf_1
Xseq clk pd en_bias boost en_loop rel_clamp park rdy vdd 0 sequencer_cells
.param t0=3u
* d7 high for code 128 (edges at t0 + 0.5 us, t0 + 1.5 us ...), d0..d6 its complement;
* data change 0.25 us before each strobe edge
Vd7 s7 0 pulse(0 {vdd} {t0+0.25u} 200p 200p {0.5u-200p} 1u)
Vdl sl 0 pulse({vdd} 0 {t0+0.25u} 200p 200p {0.5u-200p} 1u)
* the strobe is high for 150 ns, so the data change 100 ns after the slave latch has closed
Vstb sstb 0 pulse(0 {vdd} {t0} 200p 200p 0.15u 0.5u)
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
save vdd#branch vout#branch v(rdy)
tran 1n 8u 0 5n
* the sequencer must have reached RDY before the codes start (a failed measure voids the run)
meas tran t_rdy when v(rdy)=0.6 rise=1
meas tran ivdd avg i(Vdd) from=4u to=8u
meas tran iload avg i(Vout) from=4u to=8u
* the two codes must be delivered: 127 and 128 LSB, sampled 450 ns after their edges
meas tran i127 find i(Vout) at=5.45u
meas tran i128 find i(Vout) at=5.95u
let i_supply_ua = (-ivdd - iload)*1e6
let iout_avg_ua = iload*1e6
let lsb = 200u/255
let code_a = i127/lsb
let code_b = i128/lsb
let t_rdy_us = t_rdy*1e6
echo "i_supply_ua = $&i_supply_ua"
echo "iout_avg_ua = $&iout_avg_ua"
echo "code_127_lsb = $&code_a"
echo "code_128_lsb = $&code_b"
echo "rdy_us = $&t_rdy_us"
.endc
.end

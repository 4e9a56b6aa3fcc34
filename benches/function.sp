* function: the whole macro woken by its sequencer, then codes 0, 1, 2, 4 ... 128, 255 at 2 MS/s
.include spice/trasink_core.spice
.include benches/env_load.spice
.include benches/pulse_train.spice
.include $ROOT/spice/sequencer_cosim.spice
.model sequencer_vvp d_cosim simulation="ivlng" delay=0.1n
+ sim_args=["$ROOT/build/seq/sequencer.vvp"]
Vdd vdd 0 dc {vdd}

* sequencer
* Power-down is released at 0.5 us. The 8 MHz clock runs only from two periods before the
* release to four after RDY rises, and drives the sequencer's input bridge directly. Its
* edges reach the RTL alone, whose clock gate is closed outside that span, and a buffered
* clock all through the run would take most of the time points.
Xclk clk 0 pulse_burst v2={vdd} delay=0.3125u width=62.3n period=125n
Vpd spd 0 pwl(0 {vdd} 0.5u {vdd} 0.5002u 0)
XBPD pd spd vdrv 0 sg13g2_buf_1
Xseq clk pd en_bias boost en_loop rel_clamp park rdy vdd 0 sequencer_cosim

* codes
* Index n = 0 .. 9 is code 0, 1, 2, 4 ... 128, 255, with its strobe edge at t0 + 0.5 n us.
* Bit b is 1 for code 2^b (n = b + 1) and for 255 (n = 9), valid 0.25 us either side.
.param t0=3u
Vd0 s0 0 pwl(0 0 {t0+0.25u} 0 {t0+0.2502u} {vdd} {t0+0.75u} {vdd} {t0+0.7502u} 0 {t0+4.25u} 0 {t0+4.2502u} {vdd})
Vd1 s1 0 pwl(0 0 {t0+0.75u} 0 {t0+0.7502u} {vdd} {t0+1.25u} {vdd} {t0+1.2502u} 0 {t0+4.25u} 0 {t0+4.2502u} {vdd})
Vd2 s2 0 pwl(0 0 {t0+1.25u} 0 {t0+1.2502u} {vdd} {t0+1.75u} {vdd} {t0+1.7502u} 0 {t0+4.25u} 0 {t0+4.2502u} {vdd})
Vd3 s3 0 pwl(0 0 {t0+1.75u} 0 {t0+1.7502u} {vdd} {t0+2.25u} {vdd} {t0+2.2502u} 0 {t0+4.25u} 0 {t0+4.2502u} {vdd})
Vd4 s4 0 pwl(0 0 {t0+2.25u} 0 {t0+2.2502u} {vdd} {t0+2.75u} {vdd} {t0+2.7502u} 0 {t0+4.25u} 0 {t0+4.2502u} {vdd})
Vd5 s5 0 pwl(0 0 {t0+2.75u} 0 {t0+2.7502u} {vdd} {t0+3.25u} {vdd} {t0+3.2502u} 0 {t0+4.25u} 0 {t0+4.2502u} {vdd})
Vd6 s6 0 pwl(0 0 {t0+3.25u} 0 {t0+3.2502u} {vdd} {t0+3.75u} {vdd} {t0+3.7502u} 0 {t0+4.25u} 0 {t0+4.2502u} {vdd})
Vd7 s7 0 pwl(0 0 {t0+3.75u} 0 {t0+3.7502u} {vdd} {t0+4.25u} {vdd} {t0+4.2502u} {vdd})
* the strobe is high for 150 ns, so the data change 100 ns after the slave latch has closed
Xsstb sstb 0 pulse_train v2={vdd} delay={t0} width=0.15u period=0.5u
XBD0 d0 s0 vdrv 0 sg13g2_buf_1
XBD1 d1 s1 vdrv 0 sg13g2_buf_1
XBD2 d2 s2 vdrv 0 sg13g2_buf_1
XBD3 d3 s3 vdrv 0 sg13g2_buf_1
XBD4 d4 s4 vdrv 0 sg13g2_buf_1
XBD5 d5 s5 vdrv 0 sg13g2_buf_1
XBD6 d6 s6 vdrv 0 sg13g2_buf_1
XBD7 d7 s7 vdrv 0 sg13g2_buf_1
XBST stb sstb vdrv 0 sg13g2_buf_1

Xdac vdd 0 iref iout d0 d1 d2 d3 d4 d5 d6 d7 stb pd en_bias boost en_loop rel_clamp park vgc vgc trasink_core

.control
option klu
save vout#branch v(rdy) v(park) v(pd)
tran 1n 8u 0 20n

* RDY must rise before the first strobe edge at t0 = 3 us. Otherwise the measure fails,
* and rdy_us, which rests on it, voids the run.
meas tran t_rdy when v(rdy)=0.6 rise=1 to=3u

* each code sampled 450 ns after its edge
let lsb = 200u/255
let codes = vector(10)
let codes[0] = 0
let k = 1
while k < 9
  let codes[k] = 2^(k-1)
  let k = k + 1
end
let codes[9] = 255
let worst = 0
let n = 0
while n < 10
  let ts = 3.45u + n*0.5u
  meas tran ic find i(Vout) at=$&ts
  let err = abs(ic - codes[n]*lsb)/lsb
  let c = codes[n]
  let ic_ua = ic*1e6
  let ideal_ua = codes[n]*lsb*1e6
  let serr = (ic - codes[n]*lsb)/lsb
  echo "table $&c $&ic_ua $&ideal_ua $&serr"
  if err > worst
    let worst = err
  end
  let n = n + 1
end

echo "code_error_lsb = $&worst"
let t_rdy_us = t_rdy*1e6
echo "rdy_us = $&t_rdy_us"
.endc
.end

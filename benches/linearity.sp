* linearity: static DNL and INL of trasink, all 256 codes set through the latches (DR-1)
* Each code is loaded by a real strobe edge (kit buffers, 1 ns source edges) at 2 MS/s
* (tc = 500 ns) and sampled 475 ns after its edge, once the output has settled
* (settling to 0.5 LSB takes < 300 ns; the sample window is checked against a 1 us
* run: agreement within 0.002 LSB). At each sample the switch-gate levels are recorded
* and the post script fails the run if any gate is off its rail (a code that did not
* reach the switches). Macro awake: controls at the sequencer's settled state.
.include spice/trasink_core.spice
.include benches/env_load.spice
.include benches/env_awake.spice
.param tc=500n
Vdd vdd 0 dc {vdd}
* code k is on D from (k - 0.1) tc to (k + 0.9) tc; the strobe rises at (k + 0.5) tc and
* falls at (k + 0.75) tc: 0.6 tc of set-up, and the data hold 0.15 tc after the slave closes.
* Bit b is a square wave of period 2^(b+1) tc, so the D bus counts 0 .. 255.
Vd0 s0 0 pulse(0 {vdd} {1*tc-0.1*tc} 1n 1n {1*tc-1n} {2*tc})
Vd1 s1 0 pulse(0 {vdd} {2*tc-0.1*tc} 1n 1n {2*tc-1n} {4*tc})
Vd2 s2 0 pulse(0 {vdd} {4*tc-0.1*tc} 1n 1n {4*tc-1n} {8*tc})
Vd3 s3 0 pulse(0 {vdd} {8*tc-0.1*tc} 1n 1n {8*tc-1n} {16*tc})
Vd4 s4 0 pulse(0 {vdd} {16*tc-0.1*tc} 1n 1n {16*tc-1n} {32*tc})
Vd5 s5 0 pulse(0 {vdd} {32*tc-0.1*tc} 1n 1n {32*tc-1n} {64*tc})
Vd6 s6 0 pulse(0 {vdd} {64*tc-0.1*tc} 1n 1n {64*tc-1n} {128*tc})
Vd7 s7 0 pulse(0 {vdd} {128*tc-0.1*tc} 1n 1n {128*tc-1n} {256*tc})
Vstb sstb 0 pulse(0 {vdd} {0.5*tc} 1n 1n {0.25*tc} {tc})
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
* KLU for speed (transient only). Gear integration with a loose truncation tolerance
* (trtol=20: samples agree with the default within 0.002 LSB, at half the run time), a
* 20 ns maximum step (at 100 ns the integrator stepped over the latches' regeneration),
* 1 ns source edges and rshunt = 1 GOhm from every node to ground (at most 1.3 nA a node,
* under 0.002 LSB on any code). Without the last two, some mismatch runs stopped at an
* edge with "timestep too small" at the reference node (2 pF, 50 MOhm) or at the load
* (doc/failures.md).
option klu trtol=20 method=gear rshunt=1e9
save vout#branch v(xdac.go0) v(xdac.go1) v(xdac.go2) v(xdac.go3) v(xdac.go4) v(xdac.go5) v(xdac.go6) v(xdac.go7) v(xdac.gd0) v(xdac.gd1) v(xdac.gd2) v(xdac.gd3) v(xdac.gd4) v(xdac.gd5) v(xdac.gd6) v(xdac.gd7) v(xdac.vddf) v(xdac.vdump)
* the sampled tables live in the const plot, made before the analysis so they outlast it
let ncode = 256
let code = vector(ncode)
let iout = vector(ncode)
let vddf = vector(ncode)
let vdump = vector(ncode)
let go0 = vector(ncode)
let gd0 = vector(ncode)
let go1 = vector(ncode)
let gd1 = vector(ncode)
let go2 = vector(ncode)
let gd2 = vector(ncode)
let go3 = vector(ncode)
let gd3 = vector(ncode)
let go4 = vector(ncode)
let gd4 = vector(ncode)
let go5 = vector(ncode)
let gd5 = vector(ncode)
let go6 = vector(ncode)
let gd6 = vector(ncode)
let go7 = vector(ncode)
let gd7 = vector(ncode)
tran 10n 128.25u 0 20n
let tc = 500n
* sample k: 0.95 tc (475 ns) after its strobe edge; a failed measure voids the run.
* i(Vout) is the current into IOUT, the current the DAC sinks (positive).
let k = 0
while k < ncode
  let tb = (k + 1.45) * tc
  meas tran ia find i(Vout) at=$&tb
  let const.iout[k] = ia
  let const.code[k] = k
  meas tran fa find v(xdac.vddf) at=$&tb
  meas tran fb find v(xdac.vdump) at=$&tb
  let const.vddf[k] = fa
  let const.vdump[k] = fb
  meas tran ga find v(xdac.go0) at=$&tb
  meas tran gb find v(xdac.gd0) at=$&tb
  let const.go0[k] = ga
  let const.gd0[k] = gb
  meas tran ga find v(xdac.go1) at=$&tb
  meas tran gb find v(xdac.gd1) at=$&tb
  let const.go1[k] = ga
  let const.gd1[k] = gb
  meas tran ga find v(xdac.go2) at=$&tb
  meas tran gb find v(xdac.gd2) at=$&tb
  let const.go2[k] = ga
  let const.gd2[k] = gb
  meas tran ga find v(xdac.go3) at=$&tb
  meas tran gb find v(xdac.gd3) at=$&tb
  let const.go3[k] = ga
  let const.gd3[k] = gb
  meas tran ga find v(xdac.go4) at=$&tb
  meas tran gb find v(xdac.gd4) at=$&tb
  let const.go4[k] = ga
  let const.gd4[k] = gb
  meas tran ga find v(xdac.go5) at=$&tb
  meas tran gb find v(xdac.gd5) at=$&tb
  let const.go5[k] = ga
  let const.gd5[k] = gb
  meas tran ga find v(xdac.go6) at=$&tb
  meas tran gb find v(xdac.gd6) at=$&tb
  let const.go6[k] = ga
  let const.gd6[k] = gb
  meas tran ga find v(xdac.go7) at=$&tb
  meas tran gb find v(xdac.gd7) at=$&tb
  let const.go7[k] = ga
  let const.gd7[k] = gb
  let k = k + 1
end
setplot const
setscale code
set wr_singlescale
set wr_vecnames
wrdata lin.txt iout
wrdata gates.txt go0 go1 go2 go3 go4 go5 go6 go7 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 vddf vdump
.endc
.end

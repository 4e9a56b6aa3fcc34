* linearity: static DNL and INL of trasink over all 256 codes, each loaded through the latches (DR-1)
.include spice/trasink_core.spice
* The macro comes ahead of every kit device of the bench, so that the model bench's block
* deck, which repeats its first blocks in this order, draws the same mismatch.
Xdac vdd 0 iref iout d0 d1 d2 d3 d4 d5 d6 d7 stb pd en_bias boost en_loop rel_clamp park vgc vgc trasink_core
.include benches/env_load.spice
.include benches/env_awake.spice
Vdd vdd 0 dc {vdd}

* strobe and code bus
* STB rises at (k + 0.5) tc to load code k and falls strobe_width later. The bus moves to code
* k + 1 as STB falls, the hold case that the latch bench checks, so the edges of a code come in
* two bursts and the output settles in the quiet rest of the period. The sources are PWL with
* repeat because ngspice 45 drops the breakpoints inside some periods of a long PULSE train
* (codes 15, 31, 34, 36 and more with these times), and the integrator then stepped across the
* strobe edge.
.param tc=2u strobe_width=3n edge=200p
.param bus_delay={edge+strobe_width}
Vstb sstb 0 pwl(0 0 {0.5*tc} 0 {0.5*tc+edge} {vdd} {0.5*tc+edge+strobe_width} {vdd} {0.5*tc+2*edge+strobe_width} 0 {tc} 0) r=0
Vd0 s0 0 pwl(0 0 {0.5*tc+bus_delay} 0 {0.5*tc+bus_delay+edge} {vdd} {1.5*tc+bus_delay} {vdd} {1.5*tc+bus_delay+edge} 0 {2*tc} 0) r=0
Vd1 s1 0 pwl(0 0 {1.5*tc+bus_delay} 0 {1.5*tc+bus_delay+edge} {vdd} {3.5*tc+bus_delay} {vdd} {3.5*tc+bus_delay+edge} 0 {4*tc} 0) r=0
Vd2 s2 0 pwl(0 0 {3.5*tc+bus_delay} 0 {3.5*tc+bus_delay+edge} {vdd} {7.5*tc+bus_delay} {vdd} {7.5*tc+bus_delay+edge} 0 {8*tc} 0) r=0
Vd3 s3 0 pwl(0 0 {7.5*tc+bus_delay} 0 {7.5*tc+bus_delay+edge} {vdd} {15.5*tc+bus_delay} {vdd} {15.5*tc+bus_delay+edge} 0 {16*tc} 0) r=0
Vd4 s4 0 pwl(0 0 {15.5*tc+bus_delay} 0 {15.5*tc+bus_delay+edge} {vdd} {31.5*tc+bus_delay} {vdd} {31.5*tc+bus_delay+edge} 0 {32*tc} 0) r=0
Vd5 s5 0 pwl(0 0 {31.5*tc+bus_delay} 0 {31.5*tc+bus_delay+edge} {vdd} {63.5*tc+bus_delay} {vdd} {63.5*tc+bus_delay+edge} 0 {64*tc} 0) r=0
Vd6 s6 0 pwl(0 0 {63.5*tc+bus_delay} 0 {63.5*tc+bus_delay+edge} {vdd} {127.5*tc+bus_delay} {vdd} {127.5*tc+bus_delay+edge} 0 {128*tc} 0) r=0
Vd7 s7 0 pwl(0 0 {127.5*tc+bus_delay} 0 {127.5*tc+bus_delay+edge} {vdd} {255.5*tc+bus_delay} {vdd} {255.5*tc+bus_delay+edge} 0 {256*tc} 0) r=0
XBD0 d0 s0 vdrv 0 sg13g2_buf_1
XBD1 d1 s1 vdrv 0 sg13g2_buf_1
XBD2 d2 s2 vdrv 0 sg13g2_buf_1
XBD3 d3 s3 vdrv 0 sg13g2_buf_1
XBD4 d4 s4 vdrv 0 sg13g2_buf_1
XBD5 d5 s5 vdrv 0 sg13g2_buf_1
XBD6 d6 s6 vdrv 0 sg13g2_buf_1
XBD7 d7 s7 vdrv 0 sg13g2_buf_1
XBST stb sstb vdrv 0 sg13g2_buf_1

.csparam tc={tc}
.control
* Sparse 1.3 is used, not KLU, because ngspice refactors KLU with the pivots of its first
* factorization, and after a failed Newton step at an edge those pivots gave wrong solutions.
* The default trtol and chgtol=1e-13 keep the steps short across the latches' edges: with
* trtol=20 a step of 0.1 ns crossed a clock inverter's edge at slow_cold, the next step failed
* to converge, and the run stopped with "timestep too small" (3 to 4 of 30 runs).
option sparse method=gear chgtol=1e-13

* transient
save vout#branch v(xdac.go0) v(xdac.go1) v(xdac.go2) v(xdac.go3) v(xdac.go4) v(xdac.go5) v(xdac.go6) v(xdac.go7) v(xdac.gd0) v(xdac.gd1) v(xdac.gd2) v(xdac.gd3) v(xdac.gd4) v(xdac.gd5) v(xdac.gd6) v(xdac.gd7) v(xdac.vddf) v(xdac.vdump)
let tstop = 256.5 * tc
tran 10n $&tstop 0 250n
set transient = $curplot
if time[length(time) - 1] < 256.45 * tc
  echo Error: the transient ended before the last code was sampled
end

* code k 0.95 tc after its strobe edge
setplot new
let code = vector(256)
let sample = (code + 1.45) * tc
setscale sample
let iout = interpolate({$transient}.vout#branch)
let vddf = interpolate({$transient}.v(xdac.vddf))
let vdump = interpolate({$transient}.v(xdac.vdump))
let go0 = interpolate({$transient}.v(xdac.go0))
let go1 = interpolate({$transient}.v(xdac.go1))
let go2 = interpolate({$transient}.v(xdac.go2))
let go3 = interpolate({$transient}.v(xdac.go3))
let go4 = interpolate({$transient}.v(xdac.go4))
let go5 = interpolate({$transient}.v(xdac.go5))
let go6 = interpolate({$transient}.v(xdac.go6))
let go7 = interpolate({$transient}.v(xdac.go7))
let gd0 = interpolate({$transient}.v(xdac.gd0))
let gd1 = interpolate({$transient}.v(xdac.gd1))
let gd2 = interpolate({$transient}.v(xdac.gd2))
let gd3 = interpolate({$transient}.v(xdac.gd3))
let gd4 = interpolate({$transient}.v(xdac.gd4))
let gd5 = interpolate({$transient}.v(xdac.gd5))
let gd6 = interpolate({$transient}.v(xdac.gd6))
let gd7 = interpolate({$transient}.v(xdac.gd7))

* tables for the post script
setscale code
set wr_singlescale
set wr_vecnames
wrdata lin.txt iout
wrdata gates.txt go0 go1 go2 go3 go4 go5 go6 go7 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 vddf vdump
.endc
.end

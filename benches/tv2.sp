* loop: phase margin of trasink's output regulation loop at code 0 and at code 255
* The loop is broken at VGC, between the OTA's output (vgc_ota) and the output cascode's
* gate (vgc), with every load in place on both sides. VGC carries capacitance on both
* sides (the OTA's output on one, the cascode's gate and the compensation on the other),
* so a series voltage source alone would read the wrong margin; the probe injects a
* voltage and then a current at the same point (Middlebrook's double injection) and the
* post script combines them: T = (Tv Ti - 1) / (Tv + Ti + 2).
* Codes are set by operating points with node sets on every latch (DR-1, second form):
* each switch gate is then checked against its rail (post script), and an operating point
* that fell back to a transient one fails the run (post script reads run.log).
* Also printed: the keep-alive return's VSD at code 0 (DR-5).
.include spice/trasink_core.spice
.include benches/env_load.spice
.include benches/env_awake.spice
.param code=255
.func bit(c,b) {floor(c/2**b) - 2*floor(c/2**(b+1))}
Vdd vdd 0 dc {vdd}
* strobe held high: the slave is transparent, the master holds the node-set state
Vstb sstb 0 dc {vdd}
XBST stb sstb vdrv 0 sg13g2_buf_1
Vd0 s0 0 dc {vdd*bit(code,0)}
XBD0 d0 s0 vdrv 0 sg13g2_buf_1
.ic v(xdac.xl0.m1)={vdd*bit(code,0)} v(xdac.xl0.m1k)={vdd*bit(code,0)} v(xdac.xl0.m1b)={vdd*(1-bit(code,0))} v(xdac.xl0.s1)={vdd*(1-bit(code,0))} v(xdac.xl0.s1k)={vdd*(1-bit(code,0))} v(xdac.xl0.q)={vdd*bit(code,0)}
Vd1 s1 0 dc {vdd*bit(code,1)}
XBD1 d1 s1 vdrv 0 sg13g2_buf_1
.ic v(xdac.xl1.m1)={vdd*bit(code,1)} v(xdac.xl1.m1k)={vdd*bit(code,1)} v(xdac.xl1.m1b)={vdd*(1-bit(code,1))} v(xdac.xl1.s1)={vdd*(1-bit(code,1))} v(xdac.xl1.s1k)={vdd*(1-bit(code,1))} v(xdac.xl1.q)={vdd*bit(code,1)}
Vd2 s2 0 dc {vdd*bit(code,2)}
XBD2 d2 s2 vdrv 0 sg13g2_buf_1
.ic v(xdac.xl2.m1)={vdd*bit(code,2)} v(xdac.xl2.m1k)={vdd*bit(code,2)} v(xdac.xl2.m1b)={vdd*(1-bit(code,2))} v(xdac.xl2.s1)={vdd*(1-bit(code,2))} v(xdac.xl2.s1k)={vdd*(1-bit(code,2))} v(xdac.xl2.q)={vdd*bit(code,2)}
Vd3 s3 0 dc {vdd*bit(code,3)}
XBD3 d3 s3 vdrv 0 sg13g2_buf_1
.ic v(xdac.xl3.m1)={vdd*bit(code,3)} v(xdac.xl3.m1k)={vdd*bit(code,3)} v(xdac.xl3.m1b)={vdd*(1-bit(code,3))} v(xdac.xl3.s1)={vdd*(1-bit(code,3))} v(xdac.xl3.s1k)={vdd*(1-bit(code,3))} v(xdac.xl3.q)={vdd*bit(code,3)}
Vd4 s4 0 dc {vdd*bit(code,4)}
XBD4 d4 s4 vdrv 0 sg13g2_buf_1
.ic v(xdac.xl4.m1)={vdd*bit(code,4)} v(xdac.xl4.m1k)={vdd*bit(code,4)} v(xdac.xl4.m1b)={vdd*(1-bit(code,4))} v(xdac.xl4.s1)={vdd*(1-bit(code,4))} v(xdac.xl4.s1k)={vdd*(1-bit(code,4))} v(xdac.xl4.q)={vdd*bit(code,4)}
Vd5 s5 0 dc {vdd*bit(code,5)}
XBD5 d5 s5 vdrv 0 sg13g2_buf_1
.ic v(xdac.xl5.m1)={vdd*bit(code,5)} v(xdac.xl5.m1k)={vdd*bit(code,5)} v(xdac.xl5.m1b)={vdd*(1-bit(code,5))} v(xdac.xl5.s1)={vdd*(1-bit(code,5))} v(xdac.xl5.s1k)={vdd*(1-bit(code,5))} v(xdac.xl5.q)={vdd*bit(code,5)}
Vd6 s6 0 dc {vdd*bit(code,6)}
XBD6 d6 s6 vdrv 0 sg13g2_buf_1
.ic v(xdac.xl6.m1)={vdd*bit(code,6)} v(xdac.xl6.m1k)={vdd*bit(code,6)} v(xdac.xl6.m1b)={vdd*(1-bit(code,6))} v(xdac.xl6.s1)={vdd*(1-bit(code,6))} v(xdac.xl6.s1k)={vdd*(1-bit(code,6))} v(xdac.xl6.q)={vdd*bit(code,6)}
Vd7 s7 0 dc {vdd*bit(code,7)}
XBD7 d7 s7 vdrv 0 sg13g2_buf_1
.ic v(xdac.xl7.m1)={vdd*bit(code,7)} v(xdac.xl7.m1k)={vdd*bit(code,7)} v(xdac.xl7.m1b)={vdd*(1-bit(code,7))} v(xdac.xl7.s1)={vdd*(1-bit(code,7))} v(xdac.xl7.s1k)={vdd*(1-bit(code,7))} v(xdac.xl7.q)={vdd*bit(code,7)}
* the probe: driver side vgc_ota (A), load side vgc (B)
Vinj vgc_ota px dc 0 ac 1
Iinj 0 px dc 0 ac 0
Vfb px vgc dc 0
Xdac vdd 0 iref iout d0 d1 d2 d3 d4 d5 d6 d7 stb pd en_bias boost en_loop rel_clamp park vgc_ota vgc trasink_core
.control
* more Newton iterations before gmin stepping, which would drop the node sets
option itl1=2000
set wr_singlescale
set wr_vecnames
* the gates table for both codes lives in the const plot
let code = vector(2)
let vddf = vector(2)
let vdump = vector(2)
let go0 = vector(2)
let gd0 = vector(2)
let go1 = vector(2)
let gd1 = vector(2)
let go2 = vector(2)
let gd2 = vector(2)
let go3 = vector(2)
let gd3 = vector(2)
let go4 = vector(2)
let gd4 = vector(2)
let go5 = vector(2)
let gd5 = vector(2)
let go6 = vector(2)
let gd6 = vector(2)
let go7 = vector(2)
let gd7 = vector(2)
* ---- code 0 ----
op
let const.code[0] = 0
let const.vddf[0] = v(xdac.vddf)
let const.vdump[0] = v(xdac.vdump)
let const.go0[0] = v(xdac.go0)
let const.gd0[0] = v(xdac.gd0)
let const.go1[0] = v(xdac.go1)
let const.gd1[0] = v(xdac.gd1)
let const.go2[0] = v(xdac.go2)
let const.gd2[0] = v(xdac.gd2)
let const.go3[0] = v(xdac.go3)
let const.gd3[0] = v(xdac.gd3)
let const.go4[0] = v(xdac.go4)
let const.gd4[0] = v(xdac.gd4)
let const.go5[0] = v(xdac.go5)
let const.gd5[0] = v(xdac.gd5)
let const.go6[0] = v(xdac.go6)
let const.gd6[0] = v(xdac.gd6)
let const.go7[0] = v(xdac.go7)
let const.gd7[0] = v(xdac.gd7)
let vsd_ret = v(vdd) - v(iout)
echo "vsd_return_code0_v = $&vsd_ret"
ac dec 20 1k 1g
let vfwd = v(px)
let vret = v(vgc_ota)
alter Vinj ac = 0
alter Iinj ac = 1
ac dec 20 1k 1g
let vfwd = ac1.vfwd
let vret = ac1.vret
let ifwd = i(Vfb)
let iret = i(Vinj)
wrdata loop_code0.txt real(vfwd) imag(vfwd) real(vret) imag(vret) real(ifwd) imag(ifwd) real(iret) imag(iret)
alterparam code=255
reset
alter Vinj ac = 1
alter Iinj ac = 0
* ---- code 255 ----
op
let const.code[1] = 255
let const.vddf[1] = v(xdac.vddf)
let const.vdump[1] = v(xdac.vdump)
let const.go0[1] = v(xdac.go0)
let const.gd0[1] = v(xdac.gd0)
let const.go1[1] = v(xdac.go1)
let const.gd1[1] = v(xdac.gd1)
let const.go2[1] = v(xdac.go2)
let const.gd2[1] = v(xdac.gd2)
let const.go3[1] = v(xdac.go3)
let const.gd3[1] = v(xdac.gd3)
let const.go4[1] = v(xdac.go4)
let const.gd4[1] = v(xdac.gd4)
let const.go5[1] = v(xdac.go5)
let const.gd5[1] = v(xdac.gd5)
let const.go6[1] = v(xdac.go6)
let const.gd6[1] = v(xdac.gd6)
let const.go7[1] = v(xdac.go7)
let const.gd7[1] = v(xdac.gd7)
ac dec 20 1k 1g
let vfwd = v(px)
let vret = v(vgc_ota)
alter Vinj ac = 0
alter Iinj ac = 1
ac dec 20 1k 1g
let vfwd = ac3.vfwd
let vret = ac3.vret
let ifwd = i(Vfb)
let iret = i(Vinj)
wrdata loop_fs.txt real(vfwd) imag(vfwd) real(vret) imag(vret) real(ifwd) imag(ifwd) real(iret) imag(iret)
setplot const
setscale code
wrdata gates.txt go0 go1 go2 go3 go4 go5 go6 go7 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 vddf vdump
.endc
.end

* looptran: phase margin of the output regulation loop at codes 0 and 255, by double injection in the transient
.include spice/trasink_core.spice
.include benches/env_load.spice
.include benches/env_awake.spice
Vdd vdd 0 dc {vdd}

* timeline
* Code 0 is loaded at ts0 and code 255 at ts1, each by a strobe edge. The first injection
* comes 4 us after code 0's edge and 5 us after code 255's, because the full-scale step
* has a tail of about 0.5 us that still drifts by 20 uV 2 us after the edge, as much as
* the response at the break. Each injection then has tgap to die out.
.param ts0=0.2u ts1=9.4u tv0=4.2u tv1=14.4u tgap=2.5u

* code and strobe
* The code goes high at 1 us while the strobe is high and the master latch holds. The
* strobe falls after code 0's injections and rises at ts1 to load code 255.
Vcode sd 0 pwl(0 0 1u 0 {1u+200p} {vdd})
Vstb sstb 0 pwl(0 0 {ts0} 0 {ts0+200p} {vdd} {ts1-0.2u} {vdd} {ts1-0.2u+200p} 0 {ts1} 0 {ts1+200p} {vdd})
XBD dd sd vdrv 0 sg13g2_buf_1
XBST stb sstb vdrv 0 sg13g2_buf_1

* probe at vgc
* The loop is broken between the ota output vgc_ota and the cascode gate vgc, with every
* load in place on both sides. Both injections are triangles of 2 ns rise and fall, whose
* spectrum is flat within 13 % up to 100 MHz. The 5 uA shunt triangle is 10 fC, about 4 mV
* on vgc.
.param tr=2n va=10m ia=5u
Vinj vgc_ota px dc 0 pwl(0 0 {tv0} 0 {tv0+tr} {va} {tv0+2*tr} 0 {tv1} 0 {tv1+tr} {va} {tv1+2*tr} 0)
Iinj 0 px dc 0 pwl(0 0 {tv0+tgap} 0 {tv0+tgap+tr} {ia} {tv0+tgap+2*tr} 0 {tv1+tgap} 0 {tv1+tgap+tr} {ia} {tv1+tgap+2*tr} 0)
Vfb px vgc dc 0                                          $ ammeter of the forward current

* step in the records
* Four bench-only capacitors hold the step near 0.5 ns inside the two records, from 20 ns
* before each first injection, and leave it free up to 20 ns in the waits. Each carries 1 V
* with a 0.1 V ripple at 200 MHz, in four phases, so gear's truncation limit at reltol 1e-4
* is nearly the same at every instant. PWL corners every 0.5 ns are avoided because each
* breakpoint restarts the integrator at first order with a tenth of the step.
Vfe fenv 0 pwl(0 0 {tv0-30n} 0 {tv0-20n} 1 {tv0+2*tgap+10n} 1 {tv0+2*tgap+20n} 0 {tv1-30n} 0 {tv1-20n} 1)
Bf0 f0 0 v = 1 + 0.1*v(fenv)*sin(2*pi*200e6*time)
Bf1 f1 0 v = 1 + 0.1*v(fenv)*sin(2*pi*200e6*time + pi/4)
Bf2 f2 0 v = 1 + 0.1*v(fenv)*sin(2*pi*200e6*time + pi/2)
Bf3 f3 0 v = 1 + 0.1*v(fenv)*sin(2*pi*200e6*time + 3*pi/4)
Cf0 f0 0 1p
Cf1 f1 0 1p
Cf2 f2 0 1p
Cf3 f3 0 1p

Xdac vdd 0 iref iout dd dd dd dd dd dd dd dd stb pd en_bias boost en_loop rel_clamp park vgc_ota vgc trasink_core

.control
option klu
set wr_singlescale
set wr_vecnames

* the gates table of both codes lives in the const plot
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
let const.code[1] = 255

* transient
save v(vgc_ota) v(px) vinj#branch vfb#branch v(vdd) v(iout) v(stb) v(xdac.vddf) v(xdac.vdump) v(xdac.go0) v(xdac.gd0) v(xdac.go1) v(xdac.gd1) v(xdac.go2) v(xdac.gd2) v(xdac.go3) v(xdac.gd3) v(xdac.go4) v(xdac.gd4) v(xdac.go5) v(xdac.gd5) v(xdac.go6) v(xdac.gd6) v(xdac.go7) v(xdac.gd7)
tran 0.5n 19.5u 0 20n

* injection times, as tv0, tv1 and tgap above
let tv = vector(2)
let tv[0] = 4.2u
let tv[1] = 14.4u
let gap = 2.5u
let n = length(time)
let j = 0
while j < 2
  * the gates are read at kg, 10 ns before the first injection
  * the record runs from kg to k1, the end of the second injection's window
  let kg = floor(mean(time lt (tv[j] - 10n)) * n + 0.5) - 1
  let k1 = floor(mean(time lt (tv[j] + 2 * gap)) * n + 0.5) - 1
  let const.vddf[j] = v(xdac.vddf)[kg]
  let const.vdump[j] = v(xdac.vdump)[kg]
  let const.go0[j] = v(xdac.go0)[kg]
  let const.gd0[j] = v(xdac.gd0)[kg]
  let const.go1[j] = v(xdac.go1)[kg]
  let const.gd1[j] = v(xdac.gd1)[kg]
  let const.go2[j] = v(xdac.go2)[kg]
  let const.gd2[j] = v(xdac.gd2)[kg]
  let const.go3[j] = v(xdac.go3)[kg]
  let const.gd3[j] = v(xdac.gd3)[kg]
  let const.go4[j] = v(xdac.go4)[kg]
  let const.gd4[j] = v(xdac.gd4)[kg]
  let const.go5[j] = v(xdac.go5)[kg]
  let const.gd5[j] = v(xdac.gd5)[kg]
  let const.go6[j] = v(xdac.go6)[kg]
  let const.gd6[j] = v(xdac.gd6)[kg]
  let const.go7[j] = v(xdac.go7)[kg]
  let const.gd7[j] = v(xdac.gd7)[kg]
  if j = 0
    * keep-alive return's vsd at code 0
    let vsd_ret = v(vdd)[kg] - v(iout)[kg]
    echo "vsd_return_code0_v = $&vsd_ret"
    let tt0 = time[kg,k1]
    let vfwd0 = v(px)[kg,k1]
    let vret0 = v(vgc_ota)[kg,k1]
    let ifwd0 = i(Vfb)[kg,k1]
    let iret0 = i(Vinj)[kg,k1]
  else
    let tt1 = time[kg,k1]
    let vfwd1 = v(px)[kg,k1]
    let vret1 = v(vgc_ota)[kg,k1]
    let ifwd1 = i(Vfb)[kg,k1]
    let iret1 = i(Vinj)[kg,k1]
  end
  let j = j + 1
end

* tables for the post script
setplot new
let time = tran1.tt0
let vfwd = tran1.vfwd0
let vret = tran1.vret0
let ifwd = tran1.ifwd0
let iret = tran1.iret0
setscale time
wrdata looptran_code0.txt vfwd vret ifwd iret
setplot new
let time = tran1.tt1
let vfwd = tran1.vfwd1
let vret = tran1.vret1
let ifwd = tran1.ifwd1
let iret = tran1.iret1
setscale time
wrdata looptran_fs.txt vfwd vret ifwd iret
setplot const
setscale code
wrdata gates.txt go0 go1 go2 go3 go4 go5 go6 go7 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 vddf vdump
.endc
.end

* latch: the eight latch_driver bits alone, loaded by STB at 2 MS/s with the data bus
* changing at the very instant STB falls (zero hold after the falling edge; the input
* timing a user gets when data are driven on the falling edge of the strobe's clock).
* Codes 0 .. 77 count up on D (kit buffers, 200 ps source edges); code k is on D from
* (k - 0.1) tc to (k + 0.9) tc, STB rises at (k + 0.5) tc and falls at (k + 0.9) tc.
* Each bit's output-side gate is read 475 ns after its edge; figure: wrong_codes, the
* number of codes whose eight gates do not match the code. The drivers' levels are the
* bench's own sources here (vddf at VDD, vdump at 0.78 V); PARK and PD low.
* Same integration options as the linearity bench (gear, trtol=20, 20 ns maximum step).
.include spice/latch_driver.spice
.param tc=500n
Vdd vdd 0 dc {vdd}
Vdrv vdrv 0 dc {vdd}
Vf vddf 0 dc {vdd}
Vdm vdump 0 dc 0.78
Vz z 0 dc 0
Vd0 s0 0 pulse(0 {vdd} {1*tc-0.1*tc} 200p 200p {1*tc-200p} {2*tc})
Vd1 s1 0 pulse(0 {vdd} {2*tc-0.1*tc} 200p 200p {2*tc-200p} {4*tc})
Vd2 s2 0 pulse(0 {vdd} {4*tc-0.1*tc} 200p 200p {4*tc-200p} {8*tc})
Vd3 s3 0 pulse(0 {vdd} {8*tc-0.1*tc} 200p 200p {8*tc-200p} {16*tc})
Vd4 s4 0 pulse(0 {vdd} {16*tc-0.1*tc} 200p 200p {16*tc-200p} {32*tc})
Vd5 s5 0 pulse(0 {vdd} {32*tc-0.1*tc} 200p 200p {32*tc-200p} {64*tc})
Vd6 s6 0 pulse(0 {vdd} {64*tc-0.1*tc} 200p 200p {64*tc-200p} {128*tc})
Vd7 s7 0 pulse(0 {vdd} {128*tc-0.1*tc} 200p 200p {128*tc-200p} {256*tc})
Vstb sstb 0 pulse(0 {vdd} {0.5*tc} 200p 200p {0.4*tc} {tc})
XBD0 d0 s0 vdrv 0 sg13g2_buf_1
XBD1 d1 s1 vdrv 0 sg13g2_buf_1
XBD2 d2 s2 vdrv 0 sg13g2_buf_1
XBD3 d3 s3 vdrv 0 sg13g2_buf_1
XBD4 d4 s4 vdrv 0 sg13g2_buf_1
XBD5 d5 s5 vdrv 0 sg13g2_buf_1
XBD6 d6 s6 vdrv 0 sg13g2_buf_1
XBD7 d7 s7 vdrv 0 sg13g2_buf_1
XBST stb sstb vdrv 0 sg13g2_buf_1
XL0 d0 stb z z go0 gd0 vddf vdump vdd 0 latch_driver
XL1 d1 stb z z go1 gd1 vddf vdump vdd 0 latch_driver
XL2 d2 stb z z go2 gd2 vddf vdump vdd 0 latch_driver
XL3 d3 stb z z go3 gd3 vddf vdump vdd 0 latch_driver
XL4 d4 stb z z go4 gd4 vddf vdump vdd 0 latch_driver
XL5 d5 stb z z go5 gd5 vddf vdump vdd 0 latch_driver
XL6 d6 stb z z go6 gd6 vddf vdump vdd 0 latch_driver
XL7 d7 stb z z go7 gd7 vddf vdump vdd 0 latch_driver
.control
option klu trtol=20 method=gear
save v(vdd) v(go0) v(go1) v(go2) v(go3) v(go4) v(go5) v(go6) v(go7)
tran 10n 39.5u 0 20n
let half = 0.5*v(vdd)[0]
let bad = 0
let k = 0
while k < 78
  let ts = (k + 0.5)*500n + 475n
  let c = 0
  let b = 0
  while b < 8
    meas tran g find v(go$&b) at=$&ts
    if g > half
      let c = c + 2^b
    end
    let b = b + 1
  end
  if c ne k
    echo "wrong code $&k read $&c"
    let bad = bad + 1
  end
  let k = k + 1
end
echo "wrong_codes = $&bad"
.endc
.end

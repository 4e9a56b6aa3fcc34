* model codes: the macro at codes 0 and 255, each loaded by a strobe edge, and the pin
* current at code 0 against the voltage on IOUT
* The macro comes first, so that it draws the same mismatch as in the block deck.
.include spice/trasink_core.spice
Xdac vdd 0 iref pin d0 d0 d0 d0 d0 d0 d0 d0 stb pd en_bias boost en_loop rel_clamp park vgc vgc trasink_core
Vdd vdd 0 dc {vdd}
.include benches/env_load.spice
.include benches/env_awake.spice

* code 0 loads at 1 us, the bus moves to 255 as the strobe falls, 255 loads at 8 us
Vstb sstb 0 pwl(0 0 1u 0 1.0002u {vdd} 1.0032u {vdd} 1.0034u 0 8u 0 8.0002u {vdd} 8.0032u {vdd} 8.0034u 0)
Vd sd 0 pwl(0 0 1.0032u 0 1.0034u {vdd})
XBD d0 sd vdrv 0 sg13g2_buf_1
XBST stb sstb vdrv 0 sg13g2_buf_1

* IOUT pulled below the load's level in steps of 50 mV, each held 0.5 us, from 3 to 7.5 us
Vpin iout pin pwl(0 0 3u 0 3.01u 0.05 3.5u 0.05 3.51u 0.1 4u 0.1 4.01u 0.15 4.5u 0.15 4.51u 0.2
+ 5u 0.2 5.01u 0.25 5.5u 0.25 5.51u 0.3 6u 0.3 6.01u 0.35 6.5u 0.35 6.51u 0.4 7u 0.4 7.01u 0.45
+ 7.5u 0.45 7.6u 0)

.control
option sparse method=gear chgtol=1e-13
save vout#branch v(pin) v(xdac.sum) v(xdac.vx) v(xdac.vg)
tran 10n 10u 0 250n
meas tran i0 find vout#branch at=2.95u
meas tran i255 find vout#branch at=9.95u
meas tran pin0 find v(pin) at=2.95u
meas tran pin255 find v(pin) at=9.95u
meas tran sum0 find v(xdac.sum) at=2.95u
meas tran sum255 find v(xdac.sum) at=9.95u
meas tran vx0 find v(xdac.vx) at=2.95u
meas tran vx255 find v(xdac.vx) at=9.95u
meas tran vg0 find v(xdac.vg) at=2.95u
let dv0 = sum0 - vx0
let dv255 = sum255 - vx255
echo "code0_a = $&i0"
echo "code255_a = $&i255"
echo "pin0_v = $&pin0"
echo "pin255_v = $&pin255"
echo "dv0_v = $&dv0"
echo "dv255_v = $&dv255"
echo "macro_vg_v = $&vg0"

* pin current at code 0, at the end of each step
let k = 1
while k < 10
  let at = 3u + 0.5u * k - 0.05u
  meas tran ik find vout#branch at=$&at
  meas tran vk find v(pin) at=$&at
  echo "pin_i$&k = $&ik"
  echo "pin_v$&k = $&vk"
  let k = k + 1
end
.endc
.end

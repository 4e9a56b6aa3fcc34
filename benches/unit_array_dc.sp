* unit_array_dc: bit weights of the unit array, every drain at 0.3 V (vx at typical), the gate line set by the level-shift units
* reference into the level-shift diodes, with its source impedance
Iref 0 vg dc 3.14u   $ the four level-shift units at 0.784 ua each
Rref vg 0 50meg

* drains at 0.3 V, each through its own ammeter
Vd0 d0 0 dc 0.3
Vd1 d1 0 dc 0.3
Vd2 d2 0 dc 0.3
Vd3 d3 0 dc 0.3
Vd4 d4 0 dc 0.3
Vd5 d5 0 dc 0.3
Vd6 d6 0 dc 0.3
Vd7 d7 0 dc 0.3
Vdref dref 0 dc 0.3

Xarray d0 d1 d2 d3 d4 d5 d6 d7 dref vg 0 unit_array

.control
op

* unit current as the mean over the 255 bit units
let total = -(i(Vd0) + i(Vd1) + i(Vd2) + i(Vd3) + i(Vd4) + i(Vd5) + i(Vd6) + i(Vd7))
let unit = total / 255
let errors = vector(8)
let errors[0] = -i(Vd0) / unit - 1
let errors[1] = -i(Vd1) / unit - 2
let errors[2] = -i(Vd2) / unit - 4
let errors[3] = -i(Vd3) / unit - 8
let errors[4] = -i(Vd4) / unit - 16
let errors[5] = -i(Vd5) / unit - 32
let errors[6] = -i(Vd6) / unit - 64
let errors[7] = -i(Vd7) / unit - 128
let weight_error_lsb = vecmax(abs(errors))
let unit_ua = unit * 1e6
let ref_ratio_error_pct = (-i(Vdref) / (20 * unit) - 1) * 100
let vg_v = v(vg)
print weight_error_lsb unit_ua ref_ratio_error_pct vg_v
.endc
.end

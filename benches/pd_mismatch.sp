* pd_mismatch: power-down current of one macro with its sequencer as synthesised transistors, PD high, CLK running
.include spice/trasink_core.spice
.include benches/pulse_train.spice
.include $ROOT/build/seq/sequencer_cells.spice

* supplies
* The macro has its own source, and the load diode sits on another, so the IOUT current is
* not in the supply current.
Vdda vdda 0 dc {vdd}
Vld vld 0 dc {vdd}
Vdrv vdrv 0 dc {vdd}

* inputs
* 8 MHz clock, PD held high, code 0 (the higher of codes 0 and 255 in the pd bench)
Xsclk sclk 0 pulse_train v2={vdd} delay=62.5n width=62.3n period=125n
Vhi shi 0 dc {vdd}
Vlo slo 0 dc 0
XBCK clk sclk vdrv 0 sg13g2_buf_1
XBPD pd shi vdrv 0 sg13g2_buf_1
XBST stb slo vdrv 0 sg13g2_buf_1
XBDL dlo slo vdrv 0 sg13g2_buf_1

* macro, iref open
XSA clk pd en_bias boost en_loop rel_clamp park rdy vdda 0 sequencer_cells
XLDA lda lda vld vld sg13_lv_pmos w=80u l=0.5u ng=16
XCLDA lda vld cap_cmim w=36.5u l=36.5u
VouA lda iouta dc 0
Xdac vdda 0 irefa iouta dlo dlo dlo dlo dlo dlo dlo dlo stb pd en_bias boost en_loop rel_clamp park vgca vgca trasink_core

.control
option sparse
save vdda#branch voua#branch v(park) v(en_bias)
tran 1n 0.75u 0 20n

* supply plus iout current over 4 clock periods from the third
meas tran ia avg i(Vdda) from=0.25u to=0.75u
meas tran oa avg i(VouA) from=0.25u to=0.75u
let i_pd_ua = (-ia + oa)*1e6

* the sequencer must hold park high and en_bias low all through
meas tran park_min min v(park) from=0.1u to=0.75u
meas tran enb_max max v(en_bias) from=0.1u to=0.75u
let vsup = @vdda[dc]
if park_min < 0.9*vsup | enb_max > 0.1*vsup
  echo "Error: the sequencer left power-down: park fell to $&park_min V, en_bias rose to $&enb_max V"
end
echo "i_pd_ua = $&i_pd_ua"
echo "park_min_v = $&park_min"
echo "en_bias_max_v = $&enb_max"
.endc
.end

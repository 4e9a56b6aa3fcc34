* pd: power-down current of the whole macro with its sequencer as synthesised transistors, PD high, CLK running
.include spice/trasink_core.spice
.include benches/pulse_train.spice
.include $ROOT/build/seq/sequencer_cells.spice

* supplies
* Each macro has its own source. The load diodes sit on a source of their own, so the IOUT
* current is not in the supply current.
Vdda vdda 0 dc {vdd}
Vddb vddb 0 dc {vdd}
Vld vld 0 dc {vdd}
Vdrv vdrv 0 dc {vdd}

* inputs
* 8 MHz clock, PD held high, code 127 on the data pins (PD forces the latched state)
Xsclk sclk 0 pulse_train v2={vdd} delay=62.5n width=62.3n period=125n
Vhi shi 0 dc {vdd}
Vlo slo 0 dc 0
XBCK clk sclk vdrv 0 sg13g2_buf_1
XBPD pd shi vdrv 0 sg13g2_buf_1
XBST stb slo vdrv 0 sg13g2_buf_1
XBD dmid shi vdrv 0 sg13g2_buf_1
XBDL dlo slo vdrv 0 sg13g2_buf_1

* macro a, iref open
XSA clk pd a_en_bias a_boost a_en_loop a_rel_clamp a_park a_rdy vdda 0 sequencer_cells
XLDA lda lda vld vld sg13_lv_pmos w=80u l=0.5u ng=16
XCLDA lda vld cap_cmim w=36.5u l=36.5u
VouA lda iouta dc 0
Xopn vdda 0 irefa iouta dmid dmid dmid dmid dmid dmid dmid dlo stb pd a_en_bias a_boost a_en_loop a_rel_clamp a_park vgca vgca trasink_core

* macro b, iref connected
Iref 0 irefb dc 2u
Rref irefb 0 50meg
Cref irefb 0 2p
XSB clk pd b_en_bias b_boost b_en_loop b_rel_clamp b_park b_rdy vddb 0 sequencer_cells
XLDB ldb ldb vld vld sg13_lv_pmos w=80u l=0.5u ng=16
XCLDB ldb vld cap_cmim w=36.5u l=36.5u
VouB ldb ioutb dc 0
Xref vddb 0 irefb ioutb dmid dmid dmid dmid dmid dmid dmid dlo stb pd b_en_bias b_boost b_en_loop b_rel_clamp b_park vgcb vgcb trasink_core

.control
option klu
save vdda#branch vddb#branch voua#branch voub#branch v(a_park) v(a_en_bias) v(irefb)
tran 1n 2.25u 0 20n

* supply plus iout current, 16 clock periods from the third
* The start from the operating point has died out within the first period.
meas tran ia avg i(Vdda) from=0.25u to=2.25u
meas tran ib avg i(Vddb) from=0.25u to=2.25u
meas tran oa avg i(VouA) from=0.25u to=2.25u
meas tran ob avg i(VouB) from=0.25u to=2.25u
let i_pd_ua = (-ia + oa)*1e6
let i_pd_iref_ua = (-ib + ob)*1e6
let iout_pd_na = oa*1e9

* the sequencer must hold park high and en_bias low all through
meas tran park_min min v(a_park) from=0.1u to=2.25u
meas tran enb_max max v(a_en_bias) from=0.1u to=2.25u

* reference pin
* The IREF pin takes the kept-on input diode's current from the reference, not from VDD.
let viref_mv = v(irefb)[length(v(irefb))-1]*1000
let iref_pin_ua = (2u - v(irefb)[length(v(irefb))-1]/50meg)*1e6

echo "i_pd_ua = $&i_pd_ua"
echo "i_pd_iref_ua = $&i_pd_iref_ua"
echo "iout_pd_na = $&iout_pd_na"
echo "viref_pd_mv = $&viref_mv"
echo "iref_pin_pd_ua = $&iref_pin_ua"
echo "park_min_v = $&park_min"
echo "en_bias_max_v = $&enb_max"
.endc
.end

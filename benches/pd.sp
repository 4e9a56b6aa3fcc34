* pd: power-down current of the whole macro with its sequencer as synthesised transistors, PD high, CLK running
.include spice/trasink_core.spice
.include benches/pulse_train.spice
.include $ROOT/build/seq/sequencer_cells.spice
.include $ROOT/build/trasink_core_split.spice

* supplies
* Each macro has its own source. The load diodes sit on a source of their own, so the IOUT
* current is not in the supply current.
Vdda vdda 0 dc {vdd}
Vddb vddb 0 dc {vdd}
Vddc vddc 0 dc {vdd}
Vld vld 0 dc {vdd}
Vdrv vdrv 0 dc {vdd}

* inputs
* 8 MHz clock, PD held high; the data pins at code 0 for macro a and at code 255 for b and c,
* since every latch is alike and the worst code holds each bit at its worse level
Xsclk sclk 0 pulse_train v2={vdd} delay=62.5n width=62.3n period=125n
Vhi shi 0 dc {vdd}
Vlo slo 0 dc 0
XBCK clk sclk vdrv 0 sg13g2_buf_1
XBPD pd shi vdrv 0 sg13g2_buf_1
XBST stb slo vdrv 0 sg13g2_buf_1
XBDH dhi shi vdrv 0 sg13g2_buf_1
XBDL dlo slo vdrv 0 sg13g2_buf_1

* macro a, code 0, iref open, each block on its own ammeter
Va_seq vdda a_vdd_seq dc 0
Va_ctl vdda a_vdd_ctl dc 0
Va_ref vdda a_vdd_ref dc 0
Va_bias vdda a_vdd_bias dc 0
Va_dump vdda a_vdd_dump dc 0
Va_sw vdda a_vdd_sw dc 0
Va_l0 vdda a_vdd_l0 dc 0
Va_l1 vdda a_vdd_l1 dc 0
Va_l2 vdda a_vdd_l2 dc 0
Va_l3 vdda a_vdd_l3 dc 0
Va_l4 vdda a_vdd_l4 dc 0
Va_l5 vdda a_vdd_l5 dc 0
Va_l6 vdda a_vdd_l6 dc 0
Va_l7 vdda a_vdd_l7 dc 0
Va_ota vdda a_vdd_ota dc 0
Va_out vdda a_vdd_out dc 0
XSA clk pd a_en_bias a_boost a_en_loop a_rel_clamp a_park a_rdy a_vdd_seq 0 sequencer_cells
XLDA lda lda vld vld sg13_lv_pmos w=80u l=0.5u ng=16
XCLDA lda vld cap_cmim w=36.5u l=36.5u
VouA lda iouta dc 0
XA a_vdd_ctl a_vdd_ref a_vdd_bias a_vdd_dump a_vdd_sw a_vdd_l0 a_vdd_l1 a_vdd_l2 a_vdd_l3 a_vdd_l4
+ a_vdd_l5 a_vdd_l6 a_vdd_l7 a_vdd_ota a_vdd_out 0 irefa iouta dlo dlo dlo dlo dlo dlo dlo dlo stb pd
+ a_en_bias a_boost a_en_loop a_rel_clamp a_park vgca vgca trasink_core_split

* macro b, code 255, iref open, each block on its own ammeter
Vb_seq vddb b_vdd_seq dc 0
Vb_ctl vddb b_vdd_ctl dc 0
Vb_ref vddb b_vdd_ref dc 0
Vb_bias vddb b_vdd_bias dc 0
Vb_dump vddb b_vdd_dump dc 0
Vb_sw vddb b_vdd_sw dc 0
Vb_l0 vddb b_vdd_l0 dc 0
Vb_l1 vddb b_vdd_l1 dc 0
Vb_l2 vddb b_vdd_l2 dc 0
Vb_l3 vddb b_vdd_l3 dc 0
Vb_l4 vddb b_vdd_l4 dc 0
Vb_l5 vddb b_vdd_l5 dc 0
Vb_l6 vddb b_vdd_l6 dc 0
Vb_l7 vddb b_vdd_l7 dc 0
Vb_ota vddb b_vdd_ota dc 0
Vb_out vddb b_vdd_out dc 0
XSB clk pd b_en_bias b_boost b_en_loop b_rel_clamp b_park b_rdy b_vdd_seq 0 sequencer_cells
XLDB ldb ldb vld vld sg13_lv_pmos w=80u l=0.5u ng=16
XCLDB ldb vld cap_cmim w=36.5u l=36.5u
VouB ldb ioutb dc 0
XB b_vdd_ctl b_vdd_ref b_vdd_bias b_vdd_dump b_vdd_sw b_vdd_l0 b_vdd_l1 b_vdd_l2 b_vdd_l3 b_vdd_l4
+ b_vdd_l5 b_vdd_l6 b_vdd_l7 b_vdd_ota b_vdd_out 0 irefb ioutb dhi dhi dhi dhi dhi dhi dhi dhi stb pd
+ b_en_bias b_boost b_en_loop b_rel_clamp b_park vgcb vgcb trasink_core_split

* macro c, code 255, iref connected, the core itself
Iref 0 irefc dc 2u
Rref irefc 0 50meg
Cref irefc 0 2p
XSC clk pd c_en_bias c_boost c_en_loop c_rel_clamp c_park c_rdy vddc 0 sequencer_cells
XLDC ldc ldc vld vld sg13_lv_pmos w=80u l=0.5u ng=16
XCLDC ldc vld cap_cmim w=36.5u l=36.5u
VouC ldc ioutc dc 0
XC vddc 0 irefc ioutc dhi dhi dhi dhi dhi dhi dhi dhi stb pd c_en_bias c_boost c_en_loop c_rel_clamp c_park vgcc vgcc trasink_core

.control
* Sparse 1.3, not KLU: with three macros KLU's operating point failed at the sequencer's flops
option sparse
save vdda#branch vddb#branch vddc#branch voua#branch voub#branch vouc#branch v(irefc)
+ v(a_park) v(a_en_bias) v(b_park) v(b_en_bias) v(c_park) v(c_en_bias)
+ va_seq#branch va_ctl#branch va_ref#branch va_bias#branch va_dump#branch va_sw#branch va_ota#branch va_out#branch
+ va_l0#branch va_l1#branch va_l2#branch va_l3#branch va_l4#branch va_l5#branch va_l6#branch va_l7#branch
+ vb_seq#branch vb_ctl#branch vb_ref#branch vb_bias#branch vb_dump#branch vb_sw#branch vb_ota#branch vb_out#branch
+ vb_l0#branch vb_l1#branch vb_l2#branch vb_l3#branch vb_l4#branch vb_l5#branch vb_l6#branch vb_l7#branch
tran 1n 1.25u 0 20n

* supply plus iout current over 8 clock periods from the third
* The start from the operating point has died out within the first period.
meas tran ia avg i(Vdda) from=0.25u to=1.25u
meas tran ib avg i(Vddb) from=0.25u to=1.25u
meas tran ic avg i(Vddc) from=0.25u to=1.25u
meas tran oa avg i(VouA) from=0.25u to=1.25u
meas tran ob avg i(VouB) from=0.25u to=1.25u
meas tran oc avg i(VouC) from=0.25u to=1.25u
let i_pd_code0_ua = (-ia + oa)*1e6
let i_pd_code255_ua = (-ib + ob)*1e6
let i_pd_ua = max(i_pd_code0_ua, i_pd_code255_ua)
let i_pd_iref_ua = (-ic + oc)*1e6

* each block's share, nA, at codes 0 and 255
foreach m a b
  foreach blk seq ctl ref bias dump sw ota out l0 l1 l2 l3 l4 l5 l6 l7
    meas tran share_{$m}_{$blk} avg i(v{$m}_{$blk}) from=0.25u to=1.25u
  end
end
let a_latch = share_a_l0 + share_a_l1 + share_a_l2 + share_a_l3 + share_a_l4 + share_a_l5 + share_a_l6 + share_a_l7
let b_latch = share_b_l0 + share_b_l1 + share_b_l2 + share_b_l3 + share_b_l4 + share_b_l5 + share_b_l6 + share_b_l7
let pd_latch_code0_na = a_latch*1e9
let pd_latch_code255_na = b_latch*1e9
let pd_iout_code0_na = oa*1e9
let pd_iout_code255_na = ob*1e9
foreach blk seq ctl ref bias dump sw ota out
  let pd_{$blk}_code0_na = share_a_{$blk}*1e9
  let pd_{$blk}_code255_na = share_b_{$blk}*1e9
end

* the split core's branches must add up to its supply
let unsplit_a_na = abs(ia + a_latch + share_a_seq + share_a_ctl + share_a_ref + share_a_bias + share_a_dump + share_a_sw + share_a_ota + share_a_out)*1e9
let unsplit_b_na = abs(ib + b_latch + share_b_seq + share_b_ctl + share_b_ref + share_b_bias + share_b_dump + share_b_sw + share_b_ota + share_b_out)*1e9
if unsplit_a_na > 1e-3
  echo "Error: macro a's branches differ from its supply by $&unsplit_a_na nA"
end
if unsplit_b_na > 1e-3
  echo "Error: macro b's branches differ from its supply by $&unsplit_b_na nA"
end

* every sequencer must hold park high and en_bias low all through
foreach m a b c
  meas tran park_min_{$m} min v({$m}_park) from=0.1u to=1.25u
  meas tran enb_max_{$m} max v({$m}_en_bias) from=0.1u to=1.25u
end
let park_min = min(park_min_a, min(park_min_b, park_min_c))
let enb_max = max(enb_max_a, max(enb_max_b, enb_max_c))

* reference pin
* The IREF pin takes the kept-on input diode's current from the reference, not from VDD.
let viref_mv = v(irefc)[length(v(irefc))-1]*1000
let iref_pin_ua = (2u - v(irefc)[length(v(irefc))-1]/50meg)*1e6

let vsup = @vdda[dc]
if park_min < 0.9*vsup | enb_max > 0.1*vsup
  echo "Error: a sequencer left power-down: park fell to $&park_min V, en_bias rose to $&enb_max V"
end
echo "i_pd_ua = $&i_pd_ua"
echo "i_pd_code0_ua = $&i_pd_code0_ua"
echo "i_pd_code255_ua = $&i_pd_code255_ua"
echo "i_pd_iref_ua = $&i_pd_iref_ua"
echo "pd_seq_code0_na = $&pd_seq_code0_na"
echo "pd_seq_code255_na = $&pd_seq_code255_na"
echo "pd_latch_code0_na = $&pd_latch_code0_na"
echo "pd_latch_code255_na = $&pd_latch_code255_na"
echo "pd_ctl_code0_na = $&pd_ctl_code0_na"
echo "pd_ctl_code255_na = $&pd_ctl_code255_na"
echo "pd_ref_code0_na = $&pd_ref_code0_na"
echo "pd_ref_code255_na = $&pd_ref_code255_na"
echo "pd_bias_code0_na = $&pd_bias_code0_na"
echo "pd_bias_code255_na = $&pd_bias_code255_na"
echo "pd_dump_code0_na = $&pd_dump_code0_na"
echo "pd_dump_code255_na = $&pd_dump_code255_na"
echo "pd_sw_code0_na = $&pd_sw_code0_na"
echo "pd_sw_code255_na = $&pd_sw_code255_na"
echo "pd_ota_code0_na = $&pd_ota_code0_na"
echo "pd_ota_code255_na = $&pd_ota_code255_na"
echo "pd_out_code0_na = $&pd_out_code0_na"
echo "pd_out_code255_na = $&pd_out_code255_na"
echo "pd_iout_code0_na = $&pd_iout_code0_na"
echo "pd_iout_code255_na = $&pd_iout_code255_na"
echo "viref_pd_mv = $&viref_mv"
echo "iref_pin_pd_ua = $&iref_pin_ua"
echo "park_min_v = $&park_min"
echo "en_bias_max_v = $&enb_max"
.endc
.end

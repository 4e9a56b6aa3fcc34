* seq_try: scratch bench of the wake-up sequencer, typical corner.
* The RTL through d_cosim (sequencer_cosim) and the synthesised transistor
* netlist (sequencer_cells) see the same clk and pd; the bench prints the time
* at which each output crosses VDD/2 for both, and their difference.
* Needs: make -f rtl/seq.mk seq (build/seq/sequencer.vvp and
* build/seq/sequencer_cells.spice). $ROOT is the project root, put in by the
* tool that runs the deck (make -f rtl/seq.mk seq_try does the same).
*
* Stimulus: VDD 1.2 V, 27 C; clk 8 MHz, 200 ps edges, rising at 62.5 ns +
* k x 125 ns; pd high until 0.5 us, then low (mid-way between two clk edges),
* and high again at 2.6 us, after rdy, to see power-down entry as well.
* clk and pd reach the sequencers through kit buffers on a supply of their own
* (vdrv), so that VDD carries the sequencers' current only.
*
* Checks, each printed as name = value:
*  * cosim.X and cells.X: time of the first VDD/2 crossing of output X after
*    the release (boostoff: boost falling, park: falling), delta.X their
*    difference; seq_try.missing counts measures that found no event,
*    seq_try.disagree differences of a clock period (125 ns) or more.
*  * seq_try.pd_state_errors: outputs off their power-down level (0, park 1)
*    before the release (50 ns to 0.49 us) or after pd returns (2.8 to 3 us).
*  * seq_try.edge_errors: outputs whose number of crossings of 10 % and of
*    90 % of VDD after 50 ns is not exactly 2 (one edge in, one edge out for
*    each output; boost: on at count 0, off at count 4): a glitch or a runt
*    adds crossings, on either side of power-down entry as well.
*  * seq_try.boost_quiet_max_mv: highest boost (cells) from 1.2 us to 2.8 us,
*    through the count and pd entry; below 5 % of VDD.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/spice/sequencer_cosim.spice
.include $ROOT/build/seq/sequencer_cells.spice
.model sequencer_vvp d_cosim simulation="ivlng" delay=0.1n
+ sim_args=["$ROOT/build/seq/sequencer.vvp"]

.param vdd=1.2
.temp 27

* Supplies: the RTL's output buffers (vdd_r), the cells (vdd_c), the drivers.
vdd_r vdd_r 0 {vdd}
vdd_c vdd_c 0 {vdd}
vdrv  vdrv  0 {vdd}

* clk and pd, through kit buffers.
vclk clk_src 0 PULSE(0 {vdd} 62.4n 200p 200p 62.3n 125n)
vpd  pd_src  0 PWL(0 {vdd} 0.4999u {vdd} 0.5001u 0 2.5999u 0 2.6001u {vdd})
xclk clk clk_src vdrv 0 sg13g2_buf_1
xpd  pd  pd_src  vdrv 0 sg13g2_buf_1

* Devices under test.
xr clk pd en_bias_r boost_r en_loop_r rel_clamp_r park_r rdy_r vdd_r 0 sequencer_cosim
xc clk pd en_bias_c boost_c en_loop_c rel_clamp_c park_c rdy_c vdd_c 0 sequencer_cells

* A light load on every output (a few gate inputs of the analog blocks).
c1 en_bias_r 0 5f
c2 boost_r 0 5f
c3 en_loop_r 0 5f
c4 rel_clamp_r 0 5f
c5 park_r 0 5f
c6 rdy_r 0 5f
c7 en_bias_c 0 5f
c8 boost_c 0 5f
c9 en_loop_c 0 5f
c10 rel_clamp_c 0 5f
c11 park_c 0 5f
c12 rdy_c 0 5f

.control
set noaskquit
* 0.5 ns top step: the edges themselves are resolved by the time-step
* control (the crossings move by < 5 ps against a 20 ps top step, 10x slower).
tran 0.5n 3u

* Each output's first crossing of VDD/2 after the pd release (0.5 us);
* park is the one that falls. A measure that does not find its event leaves
* its preset value -1, and the bench reports it as missing.
let vh = 0.6
let nmiss = 0
let nbad = 0
let tper = 125n
foreach side r c
  foreach sig en_bias boost boostoff en_loop rel_clamp park rdy
    let t_{$sig}_{$side} = -1
  end
end
meas tran t_en_bias_r   when v(en_bias_r)=vh   rise=1 td=0.5u
meas tran t_en_bias_c   when v(en_bias_c)=vh   rise=1 td=0.5u
meas tran t_boost_r     when v(boost_r)=vh     rise=1 td=0.5u
meas tran t_boost_c     when v(boost_c)=vh     rise=1 td=0.5u
meas tran t_boostoff_r  when v(boost_r)=vh     fall=1 td=0.5u
meas tran t_boostoff_c  when v(boost_c)=vh     fall=1 td=0.5u
meas tran t_en_loop_r   when v(en_loop_r)=vh   rise=1 td=0.5u
meas tran t_en_loop_c   when v(en_loop_c)=vh   rise=1 td=0.5u
meas tran t_rel_clamp_r when v(rel_clamp_r)=vh rise=1 td=0.5u
meas tran t_rel_clamp_c when v(rel_clamp_c)=vh rise=1 td=0.5u
meas tran t_park_r      when v(park_r)=vh      fall=1 td=0.5u
meas tran t_park_c      when v(park_c)=vh      fall=1 td=0.5u
meas tran t_rdy_r       when v(rdy_r)=vh       rise=1 td=0.5u
meas tran t_rdy_c       when v(rdy_c)=vh       rise=1 td=0.5u
echo
foreach ev en_bias boost boostoff en_loop rel_clamp park rdy
  let tr = t_{$ev}_r
  let tc = t_{$ev}_c
  if tr < 0
    echo "seq_try: FAIL: no cosim event $ev"
    let nmiss = nmiss + 1
  end
  if tc < 0
    echo "seq_try: FAIL: no cells event $ev"
    let nmiss = nmiss + 1
  end
  let dt = tc - tr
  if abs(dt) >= tper
    echo "seq_try: FAIL: $ev differs by a clock period or more"
    let nbad = nbad + 1
  end
  echo "cosim.$ev = $&tr"
  echo "cells.$ev = $&tc"
  echo "delta.$ev = $&dt"
end

* Power-down levels: before the release and after pd returns.
let npd = 0
foreach side r c
  foreach win 1 2
    if $win eq 1
      set t1 = 50n
      set t2 = 0.49u
    else
      set t1 = 2.8u
      set t2 = 3u
    end
    foreach sig en_bias boost en_loop rel_clamp rdy
      meas tran pdx max v({$sig}_{$side}) from=$t1 to=$t2
      if pdx > 0.1*vh
        echo "seq_try: FAIL: $sig (side $side) not low in power-down"
        let npd = npd + 1
      end
    end
    meas tran pdx min v(park_{$side}) from=$t1 to=$t2
    if pdx < 1.9*vh
      echo "seq_try: FAIL: park (side $side) not high in power-down"
      let npd = npd + 1
    end
  end
end

* Edges: crossings of 10 % and 90 % of VDD after 50 ns, exactly 2 each.
let nedge = 0
let n = length(time)
let w = time[1,n-1] gt 50n
foreach side r c
  foreach sig en_bias boost en_loop rel_clamp park rdy
    foreach lvl 0.1 0.9
      let a = v({$sig}_{$side}) gt ($lvl * 2 * vh)
      let da = a[1,n-1] - a[0,n-2]
      let nx = mean(abs(da) * w) * (n - 1)
      if abs(nx - 2) > 0.5
        echo "seq_try: FAIL: $sig (side $side) crosses $lvl VDD $&nx times, not 2"
        let nedge = nedge + 1
      end
    end
  end
end

* boost is the one output held at power-down entry by pd itself (its decode
* is 1 at the reset code): from boost off through pd entry it must stay low,
* below 5 % of VDD, in the transistor netlist.
meas tran bq max v(boost_c) from=1.2u to=2.8u
let bq_mv = bq * 1000
if bq > 0.05 * 2 * vh
  echo "seq_try: FAIL: boost (cells) not quiet after boost off"
end

echo "seq_try.missing = $&nmiss"
echo "seq_try.disagree = $&nbad"
echo "seq_try.pd_state_errors = $&npd"
echo "seq_try.edge_errors = $&nedge"
echo "seq_try.boost_quiet_max_mv = $&bq_mv"
.endc
.end

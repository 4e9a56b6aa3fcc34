* seq_pd_try: power-down current of the synthesised sequencer (transistor
* netlist sequencer_cells), fast_hot corner: mos_ff, 85 C, VDD 1.32 V.
* A scratch deck of the sequencer block (the macro's own pd row is measured
* by the macro bench). Needs: make -f rtl/seq.mk seq. $ROOT is the project root.
*
* pd is held high; clk runs at 8 MHz with 200 ps edges from a kit buffer on
* a supply of its own (vdrv). Two copies of the sequencer, each on its own
* supply: xrun sees the running clock, xstop a clock held low, so that
*   i_pd    = average VDD current with the clock running (the budget figure),
*   i_leak  = the same with the clock stopped (leakage alone),
*   i_clk   = i_pd - i_leak, the switching current of the clock gate's input
*             stage, the only part of the sequencer that sees the clock in pd.
* The charge of the clk pin itself comes from the clock driver; it is shown as
* i_clkpin (driver current less that of an identical unloaded driver).
* Window: 1 us to 3 us, 16 whole clock periods after 1 us of settling.

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_ff
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/seq/sequencer_cells.spice

.param vdd=1.32
.temp 85

vdd_run  vdd_run  0 {vdd}
vdd_stop vdd_stop 0 {vdd}
vdrv     vdrv     0 {vdd}
vdrv0    vdrv0    0 {vdd}
vpdsup   vpdsup   0 {vdd}

vclk clk_src 0 PULSE(0 {vdd} 62.4n 200p 200p 62.3n 125n)
xclk  clk  clk_src vdrv  0 sg13g2_buf_1
xclk0 clk0 clk_src vdrv0 0 sg13g2_buf_1
xpd   pd   vpdsup  vpdsup 0 sg13g2_buf_1

xrun  clk  pd r_en_bias r_boost r_en_loop r_rel_clamp r_park r_rdy vdd_run  0 sequencer_cells
xstop 0    pd s_en_bias s_boost s_en_loop s_rel_clamp s_park s_rdy vdd_stop 0 sequencer_cells

.control
set noaskquit
tran 0.5n 3u
meas tran i_run   avg i(vdd_run)  from=1u to=3u
meas tran i_stop  avg i(vdd_stop) from=1u to=3u
meas tran i_drv   avg i(vdrv)     from=1u to=3u
meas tran i_drv0  avg i(vdrv0)    from=1u to=3u
* ngspice counts a source's current into its + node: the supply current is
* minus that.
let i_pd_ua     = -i_run * 1e6
let i_leak_ua   = -i_stop * 1e6
let i_clk_ua    = i_pd_ua - i_leak_ua
let i_clkpin_ua = -(i_drv - i_drv0) * 1e6
* The outputs must hold their power-down levels all along.
meas tran vmax_rdy  max v(r_rdy)  from=50n to=3u
meas tran vmin_park min v(r_park) from=50n to=3u
echo
echo "seq_pd.i_pd_ua = $&i_pd_ua"
echo "seq_pd.i_leak_ua = $&i_leak_ua"
echo "seq_pd.i_clk_ua = $&i_clk_ua"
echo "seq_pd.i_clkpin_ua = $&i_clkpin_ua"
echo "seq_pd.vmax_rdy = $&vmax_rdy"
echo "seq_pd.vmin_park = $&vmin_park"
if i_pd_ua > 0.4
  echo "seq_pd: FAIL: power-down current above the 0.40 uA budget"
end
.endc
.end

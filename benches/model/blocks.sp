* model blocks: each bit's current and output conductance with its drains at VX
* The first five blocks of trasink_core, in its order and wiring, so that they draw the
* same mismatch as the macro in the other decks of the model bench.
Vdd vdd 0 dc {vdd}
Xctl en_bias boost en_loop rel_clamp park en_biasb boostb en_loopb rel_clampb parkb vdd 0 ctrl_buf
Xref iref vg vx vbc vbcp en_bias en_biasb boost boostb vdd 0 ref_mirror
Xbias iref vbc vx_set vdump rs vbcp vddf ib_ota ib_dump en_bias en_biasb park parkb vdd 0 bias_gen
Xdump vx rs vdump ib_dump en_bias en_biasb vdd 0 ota
Xarr u0 u1 u2 u3 u4 u5 u6 u7 vx vg 0 unit_array

* drains held at vx less the ammeters' value
Evx vxb 0 vx 0 1
Vm0 vxb u0 dc 0
Vm1 vxb u1 dc 0
Vm2 vxb u2 dc 0
Vm3 vxb u3 dc 0
Vm4 vxb u4 dc 0
Vm5 vxb u5 dc 0
Vm6 vxb u6 dc 0
Vm7 vxb u7 dc 0

.include benches/env_load.spice
.include benches/env_awake.spice

.control
op
let vg_v = v(vg)
let vx_v = v(vx)
echo "block_vg_v = $&vg_v"
echo "block_vx_v = $&vx_v"
let k = 0
while k < 8
  let ik = i(vm{$&k})
  echo "i$&k = $&ik"
  let k = k + 1
end

* 10 mV higher on every drain
let k = 0
while k < 8
  alter vm{$&k} dc = -10m
  let k = k + 1
end
op
let k = 0
while k < 8
  let ik = i(vm{$&k})
  echo "iup$&k = $&ik"
  let k = k + 1
end
.endc
.end

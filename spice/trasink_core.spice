* trasink_core: the analog core of trasink, hand-written top of its blocks.
* Ports:
*   vdd vss      1.2 V supply (1.08 to 1.32 V), ground
*   iref         2 uA reference, into the pin
*   iout         output current sink, to the LED driver's diode-connected PMOS
*   d0..d7 stb   code and its strobe (rising edge loads)
*   pd           power-down, 1 = down (forces every switch gate to VSS)
*   en_bias boost en_loop rel_clamp park   from the wake-up sequencer
*   vgc_ota vgc  the OTA's output and the output cascode's gate: one net of the macro. The
*                level above ties both ports to one net; only the loop bench puts its
*                probe between them.
.subckt trasink_core vdd vss iref iout d0 d1 d2 d3 d4 d5 d6 d7 stb pd en_bias boost en_loop rel_clamp park vgc_ota vgc
Xctl en_bias boost en_loop rel_clamp en_biasb boostb en_loopb rel_clampb vdd vss ctrl_buf
Xref iref vg vx vbc vbcp en_bias en_biasb boostb vdd vss ref_mirror
Xbias iref vbc vdump vbcp vddf ib_ota en_bias en_biasb vdd vss bias_gen
Xarr u0 u1 u2 u3 u4 u5 u6 u7 vx vg vss unit_array
Xsw u0 u1 u2 u3 u4 u5 u6 u7 go0 go1 go2 go3 go4 go5 go6 go7 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 sum vdd en_biasb vss switches
Xl0 d0 stb park pd go0 gd0 vddf vdump vdd vss latch_driver
Xl1 d1 stb park pd go1 gd1 vddf vdump vdd vss latch_driver
Xl2 d2 stb park pd go2 gd2 vddf vdump vdd vss latch_driver
Xl3 d3 stb park pd go3 gd3 vddf vdump vdd vss latch_driver
Xl4 d4 stb park pd go4 gd4 vddf vdump vdd vss latch_driver
Xl5 d5 stb park pd go5 gd5 vddf vdump vdd vss latch_driver
Xl6 d6 stb park pd go6 gd6 vddf vdump vdd vss latch_driver
Xl7 d7 stb park pd go7 gd7 vddf vdump vdd vss latch_driver
Xota vx sum vgc_ota ib_ota en_loop en_loopb vdd vss ota
Xout sum iout vgc vg vbc rel_clampb en_bias en_biasb vdd vss out_stage
Xwire vg vx sum vgc vdump vddf vbc go7 gd7 iout vss wire_loads
.ends trasink_core

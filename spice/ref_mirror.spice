.subckt ref_mirror iref vg vx vbc vbcp en enb boost boostb vdd vss

* reference diode, cascoded as its leg
* MR0C gives the diode the leg's drain voltage, so the x9.4 ratio holds at 1.08 V and cold
* (with the diode's drain at its gate the ratio fell 4.4 %). XMR0B shorts MR0C in
* power-down and XMR0W while BOOST is high: vbc is at VSS until the bias is up, and the
* reference must always see its diode (with MR0C off, IREF charged the legs' gates and
* overdrove every bias at wake-up).
XMR0 n0 iref vss vss sg13_lv_nmos w=2.56u l=5u ng=8        $ 2 ua in 8 fingers, gm/id ~11; l = 5 um keeps iref fast
XMR0C iref vbc n0 vss sg13_lv_nmos w=5u l=2u ng=1          $ mrc1's density at 2 ua
XMR0B iref enb n0 vss sg13_lv_nmos w=1u l=0.13u ng=1       $ pd bypass
XMR0W iref boost n0 vss sg13_lv_nmos w=1u l=0.13u ng=1     $ wake-up bypass

* x9.4 leg, cascoded, cut in power-down
XMR1 n1 iref vss vss sg13_lv_nmos w=24u l=5u ng=75         $ 75 fingers: 18.75 ua, gain by finger count
XMRC1 n2 vbc n1 vss sg13_lv_nmos w=48u l=2u ng=4           $ gm/id ~20, l = 2 um: n1 kept off vpg's vdd ripple
XMRS1 vpg en n2 vss sg13_lv_nmos w=4u l=0.13u ng=1         $ pd cut, ~10 mv at 19 ua

* 1:1 pmos stage, wide-swing cascode
XMP1 p1 vpg vdd vdd sg13_lv_pmos w=84u l=1u ng=12          $ gm/id ~18, low vdsat for the 1.08 v stack
XMP1C vpg vbcp p1 vdd sg13_lv_pmos w=40u l=0.5u ng=4       $ gm/id ~20, vdsat ~0.11 v
XMP2 p2 vpg vdd vdd sg13_lv_pmos w=84u l=1u ng=12          $ as mp1, 1:1
* MP2C's drain junction sits in a well at VDD and injects the supply ripple into vgd,
* which the diode turns into VG ripple, so it is kept narrow (120 um cost 0.06 LSB at 1 MHz).
XMP2C vgd vbcp p2 vdd sg13_lv_pmos w=40u l=0.5u ng=4       $ as mp1c
XCPG vpg vdd cap_cmim w=36.5u l=36.5u                      $ 2 pf: vsg held against vdd ripple

* gate-line diode: cascode and level shift
* The 4 diode units of unit_array carry the shift current from vgd through XRLS into vg,
* so MC's drain sits 0.25 V above the gate line and MC stays saturated at the hot corners,
* where VX lies above VG. The shift is inside the diode loop: the line's pole stays at
* gm(24 units)/C(vg), and XRLS with vgd's own capacitance adds a pole near 10 MHz.
* Through XRLS alone the line charged at 0.13 V/us at wake-up, so the diode-connected XMLSC
* carries the stage's current into VG while VG is far below its value, and no more after.
XMC vgd vbc vx vss sg13_lv_nmos w=80u l=1u ng=8            $ 15.7 ua, vdsat 0.10 to 0.13 v
XRLS vgd vg vss rppd w=0.5u l=153u b=0                     $ 80 kohm x 3.1 ua = 0.25 v
XMLSC vgd vgd vg vss sg13_lv_nmos w=0.5u l=1u ng=1         $ off at the 0.25 v shift: vt ~0.5 v with body effect

* boost leg for wake-up
XMPB pb vpg vdd vdd sg13_lv_pmos w=168u l=1u ng=24         $ 2 x mp2: 38 ua straight into vg
XMPBS vg boostb pb vdd sg13_lv_pmos w=4u l=0.25u ng=1      $ l = 0.25 um: 9 na less at fast_hot in power-down

* power-down
XMPD1 vpg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMND1 vg enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMND2 vx enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends ref_mirror

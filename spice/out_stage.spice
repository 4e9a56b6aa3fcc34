.subckt out_stage sum iout vgc vg vbc relb en enb vdd vss

* output cascode
XMOC iout vgc sum vss sg13_lv_nmos w=100u l=1u ng=10       $ 205 ua at gm/id ~15; l = 1 um from the crossover
XCC vgc vss cap_cmim w=31.6u l=31.6u                       $ 1.5 pf, dominant pole with moc's own cgg

* clamp
XMCL vgc relb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* keep-alive sink
* The SUM dip of a 0 to 255 step is the cascode's VGS from the keep-alive to full scale:
* with 9.4 uA it is 0.12 V at slow_cold and 0.16 V at fast_hot (settling bench).
* XMKAS opens it in power-down: uncut, the long sink leaked 30 nA from SUM at fast_hot and
* let the cascode leak 63 nA from IOUT. It sits at the sink's source, where EN's supply
* ripple changes its drop and so the sink's current: at 1/0.13 um row 3 lost 0.018 LSB at
* slow_cold, at 8/0.13 um nothing measurable (psrr bench).
XMKA sum vg ka vss sg13_lv_nmos w=18u l=10u ng=12          $ 12 units' worth at the gate line
XMKAS ka en vss vss sg13_lv_nmos w=8u l=0.13u ng=2         $ pd cut, vgs = vdd: ~1 mv at 9.4 ua

* return into iout, 0.5 ua short of the keep-alive
* XMRNS opens the leg in power-down, where XMPD1 holds r2 at VDD. It matches XMKAS, so both
* sinks lose the same share of their current to the cuts' drops and EN's ripple reaches
* IOUT through both with opposite signs.
XMRN r1 vg r3 vss sg13_lv_nmos w=17u l=10u ng=10           $ 8.9 ua at the unit's density
XMRNS r3 en vss vss sg13_lv_nmos w=8u l=0.13u ng=2         $ pd cut, as xmkas
XMRNC r2 vbc r1 vss sg13_lv_nmos w=10u l=1u ng=1           $ drain held near vx, as mc holds the reference
XMRPD r2 r2 vdd vdd sg13_lv_pmos w=128u l=4u ng=16         $ weak inversion, gm/id ~23: saturated above vsd ~0.1 v
XMRP iout r2 vdd vdd sg13_lv_pmos w=128u l=4u ng=16        $ l = 4 um: its vdd ripple share stays ~10 na

* power-down
XMPD1 r2 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends out_stage

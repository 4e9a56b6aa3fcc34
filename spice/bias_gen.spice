.subckt bias_gen iref vbc vx_set vdump rs vbcp vddf ib_ota ib_dump en enb park parkb vdd vss

* nmos legs of the reference diode, each cut in power-down
* Only two small legs hang on iref: its node settles through the 2 uA diode alone, and
* every gate on it slows the wake-up (the large sinks below sit on nbias).
XMB1 nb1 iref vss vss sg13_lv_nmos w=2.56u l=5u ng=8       $ 2 ua, same finger as the reference diode
XMBS1 vbpb en nb1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMB2 nb2 iref vss vss sg13_lv_nmos w=2.56u l=5u ng=8       $ 2 ua
XMBS2 vbcp en nb2 vss sg13_lv_nmos w=1u l=0.13u ng=1

* secondary nmos diode and the large sinks
XMBN nbias nbias vss vss sg13_lv_nmos w=5.12u l=5u ng=16   $ 4 ua from a pmos leg
XMB3 nb3 nbias vss vss sg13_lv_nmos w=12.8u l=5u ng=40     $ 10 ua: follower and vbc diode out of vx_set
XMBS3 vx_set en nb3 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMB4 nb4 nbias vss vss sg13_lv_nmos w=16u l=5u ng=50       $ 12.5 ua through the dump replica
XMBS4 rs en nb4 vss sg13_lv_nmos w=1u l=0.13u ng=1

* pmos master and legs, cascoded on vbcp
* Every leg is cascoded, so the legs' currents carry no supply ripple. Uncascoded, they
* moved by 1 % at 1 MHz, and vx_set, vbc and the reference leg's cascodes with them (1 mV
* on VX and SUM, 9 nA in the gate-line branch).
XMPB pb0 vbpb vdd vdd sg13_lv_pmos w=3u l=2u ng=1          $ 2 ua, gm/id ~10
XMPBC vbpb vbcp pb0 vdd sg13_lv_pmos w=12.8u l=0.5u ng=1   $ the legs' cascode density, 0.16 ua/um: legs at the master's vsd
XMPI1 pi1 vbpb vdd vdd sg13_lv_pmos w=12u l=2u ng=4        $ 8 ua: charges vbc and its filter within boost
XMPI1C vbcd vbcp pi1 vdd sg13_lv_pmos w=51.2u l=0.5u ng=4  $ 0.16 ua/um as the other cascodes
XMPI4 pi4 vbpb vdd vdd sg13_lv_pmos w=3u l=2u ng=1         $ 2 ua
XMPI4C vxa vbcp pi4 vdd sg13_lv_pmos w=12.8u l=0.5u ng=1
XMPI3 pi3 vbpb vdd vdd sg13_lv_pmos w=7.5u l=2u ng=1       $ 5 ua
XMPI3C ib_ota vbcp pi3 vdd sg13_lv_pmos w=32u l=0.5u ng=4
XMPI5 pi5 vbpb vdd vdd sg13_lv_pmos w=3u l=2u ng=1         $ 2 ua: the dump amplifier at 2/5 of the main one
XMPI5C ib_dump vbcp pi5 vdd sg13_lv_pmos w=12.8u l=0.5u ng=1
XMPI6 pi6 vbpb vdd vdd sg13_lv_pmos w=6u l=2u ng=2         $ 4 ua into nbias
XMPI6C nbias vbcp pi6 vdd sg13_lv_pmos w=25.6u l=0.5u ng=2

* vbcp: pmos cascode gate
XMPC vbcp vbcp vdd vdd sg13_lv_pmos w=0.95u l=2u ng=1      $ 2 ua at vsg ~0.71 v: 1:1 stage vsd ~0.24 v
XCBCP vbcp vdd cap_cmim w=20u l=20u

* vx_set: the units' drain level
* VGS of a long NMOS at twice the unit density, plus 30 mV, less VGS of a long follower at
* 1/20 of it. VT cancels, and the rest rises with temperature as the units' vdsat does:
* about 0.28 V cold to 0.34 V hot, 0.1 V above vdsat. A resistor-set level failed, because
* the kit pairs the low resistor with the hot corner.
XRX1 vxa xa vss rppd w=0.5u l=28.8u b=0                    $ 15 kohm x 2 ua = 30 mv
XMX1 xa xa vss vss sg13_lv_nmos w=1.9u l=10u ng=1          $ 2 ua: twice the unit density, unit l
XMX2 x2d vxa vx_set vss sg13_lv_nmos w=76u l=10u ng=8      $ 2 ua: 1/20 of the unit density, weak inversion
XMX2H x2d enb vdd vdd sg13_lv_pmos w=4u l=0.25u ng=1       $ pd header: the follower leaked 0.35 ua at fast_hot

* vbc: nmos cascode gate, filtered
* vbc sets the reference leg's drain, VX and the return's drain, so what ripple vx_set
* keeps is filtered at 0.2 MHz. XMBCB shorts the resistor while PARK is high, so vbc is
* up within the wake-up's first counts.
XMBD vbcd vbcd vx_set vss sg13_lv_nmos w=40.8u l=1u ng=4   $ mc's density (15.7 ua in 80 um) at 8 ua
XRBC vbcd vbc vss rppd w=0.5u l=192u b=0                   $ 200 kohm
XMBCB vbcd park vbc vss sg13_lv_nmos w=2u l=0.13u ng=1     $ bypass while parked
XCBC vbc vss cap_cmim w=51.6u l=51.6u                      $ 4 pf

* dump level: replica switch at the dump switches' vds
* The dump amplifier (an ota instance in trasink_core) drives vdump so that rs sits at VX.
* The replica's drain is at VDD through a header of the dump header's density, so its VDS
* and DIBL are those of a dump switch.
XMRH rh enb vdd vdd sg13_lv_pmos w=2.5u l=0.25u ng=1       $ 12.5/200 of the dump header
XMRS rh vdump rs vss sg13_lv_nmos w=6.4u l=0.13u ng=1      $ 12.5 ua: one finger of the msb dump switch
XCDP vdump vss cap_cmim w=57.7u l=57.7u                    $ 5 pf: the dump drivers' gate charge

* vddf: filtered vdd for the output-side switch gates
* XRF and XCF put the corner at 0.2 MHz once awake. While PARK is high XMPFB shorts XRF,
* so vddf is at VDD long before the bits leave the dump side.
XMPF vfh enb vdd vdd sg13_lv_pmos w=2u l=0.25u ng=1        $ pd header, l = 0.25 um for leakage
XRF vfh vddf vss rppd w=0.5u l=154u b=0                    $ 80 kohm
XMPFB vddf parkb vfh vdd sg13_lv_pmos w=2u l=0.13u ng=1    $ bypass while parked
XCF vddf vss cap_cmim w=82u l=82u                          $ 10 pf

* power-down
XMPD1 vbpb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPD2 vbcp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMND1 vbc enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMND8 nbias enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMND7 vbcd enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMND2 vdump enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMND3 vx_set enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMND4 vddf enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMND5 vxa enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMND6 rs enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends bias_gen

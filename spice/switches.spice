* switches: the eight differential current switches of trasink, width by weight so every
* bit runs at one current density. Per bit b (2^b x 0.784 uA):
*   output side: drain SUM, source d_b, gate go_b (high = vddf ~VDD): triode, W = 0.2 um a
*     unit at L = 0.13 um; drop at 100 uA (MSB, 25.6 um) ~10 mV at slow_cold (VGS ~0.78 V,
*     VSB 0.3 V), within the 15 mV budget
*   dump side: drain vdh (VDD through the header below), source d_b, gate gd_b (high = vdump): saturated follower at
*     gm/ID ~20 (0.4 um a unit, 2 uA/um at L = 0.13 um), so a dumped drain sits at
*     vdump - VGS = VX, as the replica in bias_gen makes it (DR-6)
* Bulk at VSS (no isolated well); the replica sees the same body effect.
.subckt switches d0 d1 d2 d3 d4 d5 d6 d7 go0 go1 go2 go3 go4 go5 go6 go7 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 sum vdd enb vss
* dump-side header: the dump drains reach VDD through a PMOS that power-down opens (enb =
* not EN_BIAS). With the dump drains on VDD itself, 102 um of off dump switches at
* L = 0.13 um fed the unit drains and the off long units leaked it to VSS: 206 nA of the
* 1 uA power-down row at fast_hot; with the header in series 63 nA (an operating point of
* the blocks on separate supplies). 20 um at L = 0.13 um: about 20 mV, a hand estimate not
* simulated apart, at the 200 uA of code 0 (the dump drains need only VX + Vdsat, ~0.45 V).
XMH vdh enb vdd vdd sg13_lv_pmos w=20u l=0.13u ng=4
XMO0 sum go0 d0 vss sg13_lv_nmos w=0.2u l=0.13u ng=1
XMD0 vdh gd0 d0 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMO1 sum go1 d1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMD1 vdh gd1 d1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMO2 sum go2 d2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMD2 vdh gd2 d2 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XMO3 sum go3 d3 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XMD3 vdh gd3 d3 vss sg13_lv_nmos w=3.2u l=0.13u ng=1
XMO4 sum go4 d4 vss sg13_lv_nmos w=3.2u l=0.13u ng=1
XMD4 vdh gd4 d4 vss sg13_lv_nmos w=6.4u l=0.13u ng=1
XMO5 sum go5 d5 vss sg13_lv_nmos w=6.4u l=0.13u ng=1
XMD5 vdh gd5 d5 vss sg13_lv_nmos w=12.8u l=0.13u ng=2
XMO6 sum go6 d6 vss sg13_lv_nmos w=12.8u l=0.13u ng=2
XMD6 vdh gd6 d6 vss sg13_lv_nmos w=25.6u l=0.13u ng=4
XMO7 sum go7 d7 vss sg13_lv_nmos w=25.6u l=0.13u ng=4
XMD7 vdh gd7 d7 vss sg13_lv_nmos w=51.2u l=0.13u ng=8
.ends switches

.subckt switches d0 d1 d2 d3 d4 d5 d6 d7 go0 go1 go2 go3 go4 go5 go6 go7 gd0 gd1 gd2 gd3 gd4 gd5 gd6 gd7 sum vdd enb vss

* dump-side header
* Power-down opens the header, because off dump switches with their drains on VDD feed the
* unit drains and the off units leak it to VSS.
XMH vdh enb vdd vdd sg13_lv_pmos w=40u l=0.25u ng=8     $ ~20 mv at 200 ua (hand estimate); l = 0.25 um: 27 na off at fast_hot

* output side
* The bodies are at VSS, with no isolated well. The replica in bias_gen sees the same body effect.
XMO0 sum go0 d0 vss sg13_lv_nmos w=0.2u l=0.13u ng=1    $ triode at gate vddf, 0.2 um a unit
XMO1 sum go1 d1 vss sg13_lv_nmos w=0.4u l=0.13u ng=1
XMO2 sum go2 d2 vss sg13_lv_nmos w=0.8u l=0.13u ng=1
XMO3 sum go3 d3 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XMO4 sum go4 d4 vss sg13_lv_nmos w=3.2u l=0.13u ng=1
XMO5 sum go5 d5 vss sg13_lv_nmos w=6.4u l=0.13u ng=1
XMO6 sum go6 d6 vss sg13_lv_nmos w=12.8u l=0.13u ng=2
XMO7 sum go7 d7 vss sg13_lv_nmos w=25.6u l=0.13u ng=4   $ ~10 mv at 100 ua, slow_cold, of a 15 mv budget

* dump side
XMD0 vdh gd0 d0 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMD1 vdh gd1 d1 vss sg13_lv_nmos w=1.6u l=0.13u ng=1
XMD2 vdh gd2 d2 vss sg13_lv_nmos w=2.4u l=0.13u ng=1
XMD3 vdh gd3 d3 vss sg13_lv_nmos w=4u l=0.13u ng=1
XMD4 vdh gd4 d4 vss sg13_lv_nmos w=6.4u l=0.13u ng=1     $ follower at gm/id ~20, 0.4 um a unit: drain at vdump - vgs = vx
XMD5 vdh gd5 d5 vss sg13_lv_nmos w=12.8u l=0.13u ng=2
XMD6 vdh gd6 d6 vss sg13_lv_nmos w=25.6u l=0.13u ng=4
XMD7 vdh gd7 d7 vss sg13_lv_nmos w=51.2u l=0.13u ng=8
.ends switches

* ref_mirror: scales the 2 uA reference into the 15.69 uA gate-line branch of trasink.
* IREF -> NMOS diode (on in power-down) -> x8 NMOS leg, cascoded, cut at its drain in PD
* (DR-4) -> cascoded 1:1 PMOS stage, gate decoupled to VDD (DR-7) -> VG node, which the
* gate-line diode (20 units in unit_array, drain dref = VX) closes through the wide-swing
* cascode MC. Chain gain 63/8 x 255/20 = 100.4 by device counts; the 50 MOhm source shunt
* (0.35 %) and the diode's larger VDS than the leg's (~0.07 V, 1.5 %) take it to ~100:
* full scale 199.7 uA at typical (function bench).
* Ports: iref (reference in; also the gate of every NMOS leg in bias_gen), vg (unit gate line),
*        vx (gate-line diode drain), vbc (NMOS cascode bias), vbcp (PMOS cascode bias),
*        en/enb (EN_BIAS and its complement), boostb (low = boost leg on), vdd, vss
.subckt ref_mirror iref vg vx vbc vbcp en enb boostb vdd vss
* reference diode: 2 uA in 8 fingers of 0.64 um, L = 10 um: 0.39 uA/um, gm/ID ~11 (gmid/
* nmos L=10); the same finger as the x8 leg so the ratio is set by counts. Never switched:
* the reference source always sees its diode (about 0.37 V).
XMR0 iref iref vss vss sg13_lv_nmos w=5.12u l=10u ng=8
* x7.875 leg: 63 fingers of 0.64 um = 15.75 uA nominal; cascoded (MRC1, gate vbc) so its drain
* does not follow the PMOS diode, which rides on VDD (20 mV ripple / ro of 0.5 MOhm would be
* 40 nA in the branch, 0.5 LSB at full scale).
XMR1 n1 iref vss vss sg13_lv_nmos w=40.32u l=10u ng=63
* leg cascode: 16 uA at gm/ID ~20, L = 1 um (about 0.8 uA/um): W = 20 um
XMRC1 n2 vbc n1 vss sg13_lv_nmos w=20u l=1u ng=2
* PD cut of the leg (DR-4): triode switch, gate at EN_BIAS; drop ~10 mV at 16 uA
XMRS1 vpg en n2 vss sg13_lv_nmos w=4u l=0.13u ng=1
* PMOS 1:1 stage. MP1 diode via its cascode (wide-swing: gate taken at the cascode's drain
* vpg). 16 uA, L = 2 um, gm/ID ~10: 0.68 uA/um -> W = 24 um; VSG ~0.52 V.
XMP1 p1 vpg vdd vdd sg13_lv_pmos w=24u l=2u ng=4
* PMOS cascodes: 16 uA, L = 0.5 um, gm/ID ~15 (1 uA/um): W = 16 um; gate vbcp (VDD-referred)
XMP1C vpg vbcp p1 vdd sg13_lv_pmos w=16u l=0.5u ng=2
XMP2 p2 vpg vdd vdd sg13_lv_pmos w=24u l=2u ng=4
XMP2C vg vbcp p2 vdd sg13_lv_pmos w=16u l=0.5u ng=2
* vpg decoupled to VDD (DR-7): VSG of the 1:1 stage stays put when VDD ripples.
* kit MIM, 2 pF (36.5 um square at 1.5 fF/um2)
XCPG vpg vdd cap_cmim w=36.5u l=36.5u
* gate-line diode cascode: drain vg, source vx (the 20 units' drain). 16 uA; weak-to-moderate
* inversion (gm/ID ~20, L = 1 um, W = 20 um) so that its VDS (VG - VX, 0.07 to 0.12 V) keeps
* it near saturation; where it does not (fast, hot), it is a small series resistance and VX
* still sits below VG, which the output loop copies onto SUM.
XMC vg vbc vx vss sg13_lv_nmos w=20u l=1u ng=2
* BOOST leg for wake-up: 2 x MP2 (32 uA) into VG while boostb is low (counts 0 to 4)
XMPB pb vpg vdd vdd sg13_lv_pmos w=48u l=2u ng=8
XMPBS vg boostb pb vdd sg13_lv_pmos w=4u l=0.13u ng=1
* power-down: vpg to VDD, vg and vx to VSS, so that no gate floats and every unit is off
XMPD1 vpg en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMND1 vg enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
XMND2 vx enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends ref_mirror

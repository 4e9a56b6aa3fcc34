* ota: PMOS-input folded-cascode OTA of trasink's output loop. + input vp = VX,
* - input vn = SUM (~0.28 V: a PMOS pair keeps its tail in saturation there), output vgc
* (the output cascode's gate, dominant pole with the compensation in out_stage).
* Targets: gm >= 150 uS, A0 >= 60 dB, <= 60 uA, output up to VDD - 0.25 V.
* Bias from one 5 uA input (ib, sourced by bias_gen); en = EN_LOOP, enb its complement.
.subckt ota vp vn vgc ib en enb vdd vss
* input pair: 7.5 uA each at gm/ID ~20 (gm ~150 uS), L = 0.5 um: 0.38 uA/um -> W = 20 um;
* fT at this bias ~1 GHz, far above the 10 MHz crossover
XM1 f1 vp tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
XM2 f2 vn tail vdd sg13_lv_pmos w=20u l=0.5u ng=4
* tail: 15 uA, gm/ID ~12, L = 1 um (0.8 uA/um): W = 19.2 um; VSD ~0.3 V at slow_cold
XMT tail vbp vdd vdd sg13_lv_pmos w=19.2u l=1u ng=3
* folding sinks: 12.5 uA (7.5 + 5) at gm/ID ~10, L = 2 um: W = 5 um
XM3 f1 ib vss vss sg13_lv_nmos w=5u l=2u ng=1
XM4 f2 ib vss vss sg13_lv_nmos w=5u l=2u ng=1
* NMOS cascodes: 5 uA, gm/ID ~18, L = 0.5 um: W = 2.5 um
XM5 x vbcn f1 vss sg13_lv_nmos w=2.5u l=0.5u ng=1
XM6 vgc vbcn f2 vss sg13_lv_nmos w=2.5u l=0.5u ng=1
* PMOS load: 5 uA sources at gm/ID ~10, L = 2 um (0.68 uA/um): W = 7.4 um, gates at x
* (low-voltage cascode mirror); cascodes 5 uA, gm/ID ~15, L = 0.5 um: W = 5 um
XM7 p7 x vdd vdd sg13_lv_pmos w=7.4u l=2u ng=1
XM8 p8 x vdd vdd sg13_lv_pmos w=7.4u l=2u ng=1
XM9 x vbcpo p7 vdd sg13_lv_pmos w=5u l=0.5u ng=1
XM10 vgc vbcpo p8 vdd sg13_lv_pmos w=5u l=0.5u ng=1
* bias: ib (5 uA) into the sink diode (same L and density as M3: W = 2 um, x2.5 to M3)
XMNB ib ib vss vss sg13_lv_nmos w=2u l=2u ng=1
* 5 uA legs of the sink diode feed the PMOS diodes
XMN2 vbp ib vss vss sg13_lv_nmos w=2u l=2u ng=1
XMN3 vbcpo ib vss vss sg13_lv_nmos w=2u l=2u ng=1
* tail diode: 5 uA, 1/3 of the tail: W = 6.4 um, L = 1 um
XMPT vbp vbp vdd vdd sg13_lv_pmos w=6.4u l=1u ng=1
* PMOS cascode gate: diode of low W/L, 5 uA at VSG ~0.65 V (L = 2 um, 2 uA/um): W = 2.5 um,
* so M7/M8 get VSD ~0.2 V
XMPC vbcpo vbcpo vdd vdd sg13_lv_pmos w=2.5u l=2u ng=1
* NMOS cascode gate: 5 uA from a tail-diode leg into a diode of low W/L (L = 4 um,
* W = 0.8 um: VGS ~0.6 V), so M3/M4 get VDS ~0.2 V
XMP3 vbcn vbp vdd vdd sg13_lv_pmos w=6.4u l=1u ng=1
XMNC vbcn vbcn vss vss sg13_lv_nmos w=0.8u l=4u ng=1
* disable (en low): PMOS gates to VDD, NMOS gates to VSS; ib then flows into the clamp
XMPD1 vbp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPD2 vbcpo en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPD3 x en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMND1 ib enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMND2 vbcn enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends ota

* bias_gen: the biases of trasink, all from the reference diode's gate (iref).
*   vbc    NMOS cascode gate: VGS(MBD) + VX, with VX = 10 uA x 28 kOhm (rppd) = 0.28 V
*   vdump  dump-side switch gate level from a replica (DR-6): VGS of a switch-density
*          diode on the same 0.28 V node, so that dumped drains sit at VX
*   vbcp   PMOS cascode gate, VDD-referred (VDD - ~0.67 V), decoupled to VDD
*   vddf   output-side switch gate level: VDD through an RC low-pass (DR-9), VSS in PD
*   ib_ota 5 uA sourced into the OTA's bias diode
* Every gate node goes to a rail in power-down (en low); vfh, between the vddf header and
* its resistor, is left to leakage.
.subckt bias_gen iref vbc vdump vbcp vddf ib_ota en enb vdd vss
* NMOS legs from the reference diode (8 fingers of 0.64 um x 10 um there, 2 uA): the same
* finger here, 8 fingers = 2 uA each; each cut at its drain in PD (DR-4)
XMB1 nb1 iref vss vss sg13_lv_nmos w=5.12u l=10u ng=8
XMBS1 vbpb en nb1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XMB2 nb2 iref vss vss sg13_lv_nmos w=5.12u l=10u ng=8
XMBS2 vbcp en nb2 vss sg13_lv_nmos w=1u l=0.13u ng=1
* PMOS master diode, 2 uA, L = 2 um, gm/ID ~10 (0.68 uA/um): W = 3 um
XMPB vbpb vbpb vdd vdd sg13_lv_pmos w=3u l=2u ng=1
* vbcp diode: 2 uA with VSG ~0.67 V: L = 2 um, 2 uA/um at that VSG (gmid/ pmos L=2) -> W = 1 um. It sets
* the 1:1 stage's VSD to VSG(vbcp) - VSG(cascode) ~0.2 V.
XMPC vbcp vbcp vdd vdd sg13_lv_pmos w=1u l=2u ng=1
XCBCP vbcp vdd cap_cmim w=20u l=20u
* PMOS legs of the master (L = 2 um, W by current): 2 uA (vbc), 8 uA (vdump), 5 uA (ota).
* The dump leg is 8 uA so that it charges vdump's 10 pF by 0.75 V in under 1 us at wake-up
* (at 2 uA it took 3.8 us and held the output off its value past the 3 us wake-up row).
XMPI1 vbc vbpb vdd vdd sg13_lv_pmos w=3u l=2u ng=1
XMPI2 vdump vbpb vdd vdd sg13_lv_pmos w=12u l=2u ng=4
XMPI3 ib_ota vbpb vdd vdd sg13_lv_pmos w=7.5u l=2u ng=1
* vbc diode: the density of the gate-line cascode MC (16 uA in 20 um, L = 1 um) at 2 uA:
* W = 2.5 um; its source on the shared 0.28 V node rx, so vbc - VGS(MC) = V(rx) = VX
XMBD vbc vbc rx vss sg13_lv_nmos w=2.5u l=1u ng=1
* replica of a dump switch (0.4 um of L = 0.13 um per 0.784 uA, gm/ID ~20): 8 uA -> W = 4.08 um,
* source on rx as the dumped drains sit on VX: its VGS on top of 0.28 V is vdump
XMRS vdump vdump rx vss sg13_lv_nmos w=4.08u l=0.13u ng=4
* rx = 10 uA x 28 kOhm = 0.28 V. rppd, 260 Ohm/sq (+-10 % at the corners), w = 0.5 um:
* l = 53.8 um. The currents come from the 2 uA reference, so rx moves with the resistor only.
XRX rx vss vss rppd w=0.5u l=53.8u b=0
* decoupling: vbc 2 pF to VSS (its impedance ~R keeps the pole ~1 MHz, SUM ripple filtered);
* vdump 10 pF to VSS: it supplies the dump drivers' gate charge (0.1 pC at most a step: 10 mV)
XCBC vbc vss cap_cmim w=36.5u l=36.5u
XCDP vdump vss cap_cmim w=82u l=82u
* vddf: VDD through 10 kOhm (rppd l = 19 um) into 10 pF: pole 1.6 MHz; gate charge of the
* output switches (0.05 pC a full-scale step) moves it ~5 mV. In power-down the header
* XMPF opens and XMND4 holds vddf at VSS, so the off output-side drivers (32 um of PMOS at
* L = 0.13 um, source on vddf) leak nothing: 100 nA less at fast_hot. On waking, vddf
* charges through the 10 kOhm in ~0.1 us x 5, long before PARK drops. XMPF: 2 um, its
* drop at the drivers' average current is well under 1 mV.
XMPF vfh enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
XRF vfh vddf vss rppd w=0.5u l=19u b=0
XCF vddf vss cap_cmim w=82u l=82u
* power-down: PMOS gates to VDD, NMOS-side levels to VSS
XMPD1 vbpb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMPD2 vbcp en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMND1 vbc enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMND2 vdump enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMND3 rx enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XMND4 vddf enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends bias_gen

* out_stage: regulated-cascode output of trasink. The OTA drives vgc; MOC carries the summed
* unit current from SUM to IOUT. A keep-alive sink keeps MOC (and the loop) alive at code 0;
* an uncascoded weak-inversion PMOS return puts all but ~0.5 uA of it back into IOUT, so the
* load always carries a little current (DR-5). Clamp holds vgc at VSS until REL_CLAMP.
* Ports: sum, iout, vgc, vg (unit gate line), vbc (NMOS cascode bias), relb (low releases the
*        clamp), en/enb (EN_BIAS), vdd, vss
.subckt out_stage sum iout vgc vg vbc relb en enb vdd vss
* output cascode: 205 uA at full scale, gm/ID ~15 at L = 1 um (2 uA/um): W = 100 um.
* L = 1 um from the crossover (DR-8): Cgg ~1 pF on vgc, VT low enough that vgc stays below
* VDD - 0.27 V at slow_cold; body effect included (bulk VSS, source at SUM).
XMOC iout vgc sum vss sg13_lv_nmos w=100u l=1u ng=10
* compensation: dominant pole at vgc; 1.5 pF kit MIM plus MOC's own gate capacitance
XCC vgc vss cap_cmim w=31.6u l=31.6u
* clamp: vgc to VSS until REL_CLAMP
XMCL vgc relb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* keep-alive: six units' worth at the gate line (9 um x 10 um, 4.7 uA), VDS = SUM as the units
XMKA sum vg vss vss sg13_lv_nmos w=9u l=10u ng=6
* return reference: 8/9 of the keep-alive (4.18 uA) at the gate line, its drain held at VX by
* a cascode on vbc (as MC holds the gate-line diode), into the return's PMOS diode
XMRN r1 vg vss vss sg13_lv_nmos w=8u l=10u ng=5
XMRNC r2 vbc r1 vss sg13_lv_nmos w=5u l=1u ng=1
* return PMOS pair: 4.2 uA in weak inversion (gm/ID ~23, L = 2 um, 0.06 uA/um): W = 64 um;
* saturated above VSD ~0.1 V, so it still works at code 0 where the load's VSG is ~0.25 V.
* L = 2 um for output resistance: its current moves little as IOUT swings 0.25 to 0.6 V.
XMRPD r2 r2 vdd vdd sg13_lv_pmos w=64u l=2u ng=8
XMRP iout r2 vdd vdd sg13_lv_pmos w=64u l=2u ng=8
* power-down: return gate to VDD (off)
XMPD1 r2 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends out_stage

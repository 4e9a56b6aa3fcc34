* latch_driver: one bit of trasink's data path. Master-slave latch (transmission gates)
* loads d on the rising edge of stb; then the two switch-gate drivers:
*   go = vddf when (q and not park and not pd), else VSS   (output side, DR-9 level)
*   gd = vdump when ((not q) or park) and not pd, else VSS (dump side, replica level, DR-6)
* park forces the bit to the dump side (DR-2); pd forces both gates to VSS (DR-3).
* Logic devices at minimum length; NMOS 0.5 um, PMOS 1 um (about equal drive).
.subckt latch_driver d stb park pd go gd vddf vdump vdd vss
* local complements. Both clock phases of the latch are made here, stbb = not stb and
* stbi = not stbb, so that the master opens only after the slave has begun to close: with
* stb straight from the pin on one side of each gate and a local inverter on the other, the
* two were both open for one inverter delay at the falling edge of stb, and data that
* changed at that edge went through (a zero hold time on the falling edge).
XI1P stbb stb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI1N stbb stb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI4P stbi stbb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI4N stbi stbb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2P pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI2N pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI3P parkb park vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI3N parkb park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* input inverter: di = not d (one more gate delay from the pin to the master, on top of
* the phase skew above)
XI0P di d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI0N di d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* master: transparent while stb is low; m1 = not d, m1b = d
XT1N di stbb m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XT1P di stbi m1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM1P m1b m1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XM1N m1b m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* master keeper (weak, long L) closes through a gate that conducts while stb is high
XM2P m1k m1b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XM2N m1k m1b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XT2N m1k stbi m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XT2P m1k stbb m1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
* slave: transparent while stb is high; s1 = d, qn = not d
XT3N m1b stbi s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XT3P m1b stbb s1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
XS1P qn s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XS1N qn s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS2P s1k qn vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1
XS2N s1k qn vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XT4N s1k stbb s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XT4P s1k stbi s1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
* q = d, buffered from the storage node for the logic below
XS3P q qn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XS3N q qn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* non = NAND3(q, parkb, pdb): low when the bit drives the output
XA1P non q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XA2P non parkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XA3P non pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XA1N non q a1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XA2N a1 parkb a2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XA3N a2 pdb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1
* x = NAND2(q, parkb): high when the bit wants the dump side
XB1P x q vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XB2P x parkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XB1N x q b1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XB2N b1 parkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* ndmp = NAND2(x, pdb)
XC1P ndmp x vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XC2P ndmp pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XC1N ndmp x c1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XC2N c1 pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* output-side driver on vddf: drives up to 25.6 um of L = 0.13 um gate (~65 fF) in ~50 ps
XDOP go non vddf vdd sg13_lv_pmos w=4u l=0.13u ng=1
XDON go non vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* dump-side driver on vdump (~0.75 V): up to 51.2 um of gate (~130 fF); PMOS wider for its
* lower VSG
XDDP gd ndmp vdump vdd sg13_lv_pmos w=6u l=0.13u ng=1
XDDN gd ndmp vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends latch_driver

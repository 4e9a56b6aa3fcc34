.subckt latch_driver d stb park pd go gd vddf vdump vdd vss

* clock phases and control complements
* Every pmos but the keepers and the drivers is at L = 0.25 um. The latches keep their
* supply in power-down, and at fast_hot an off pmos leaks 4.2 nA/um at 0.13 um but
* 0.67 nA/um at 0.25 um. The nmos stay at 0.13 um, since a longer nmos leaks more in this kit.
* Data may change as stb falls. The slave's nmos closes on stbi one inverter after the master
* opens on stbb, while new data need the master's transmission gate and XM1 to reach it, so
* keep XI4 no slower than XM1.
XI1P stbb stb vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1       $ minimum inverter, long pmos for leakage
XI1N stbb stb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI4P stbi stbb vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1
XI4N stbi stbb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2P pdb pd vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1
XI2N pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI3P parkb park vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1
XI3N parkb park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* input inverter
XI0P di d vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1           $ minimum inverter
XI0N di d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* master, transparent while stb is low
XT1N di stbb m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1       $ minimum transmission gate
XT1P di stbi m1 vdd sg13_lv_pmos w=1u l=0.25u ng=1
XM1P m1b m1 vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1
XM1N m1b m1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XM2P m1k m1b vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1       $ weak keeper, long l: the input gate overrides it
XM2N m1k m1b vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XT2N m1k stbi m1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XT2P m1k stbb m1 vdd sg13_lv_pmos w=1u l=0.25u ng=1

* slave, transparent while stb is high
XT3N m1b stbi s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XT3P m1b stbb s1 vdd sg13_lv_pmos w=1u l=0.25u ng=1
XS1P qn s1 vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1
XS1N qn s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XS2P s1k qn vdd vdd sg13_lv_pmos w=0.3u l=0.5u ng=1        $ weak keeper, as the master's
XS2N s1k qn vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1
XT4N s1k stbb s1 vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XT4P s1k stbi s1 vdd sg13_lv_pmos w=1u l=0.25u ng=1
XS3P q qn vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1           $ keeps the gates below off the storage node
XS3N q qn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1

* output-side select, low when the bit drives sum
XA1P non q vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1
XA2P non parkb vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1
XA3P non pdb vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1
XA1N non q a1 vss sg13_lv_nmos w=1.5u l=0.13u ng=1         $ three in series: 1.5 um for the pull-down's drive
XA2N a1 parkb a2 vss sg13_lv_nmos w=1.5u l=0.13u ng=1
XA3N a2 pdb vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1

* dump-side select, low when the bit goes to the dump
XB1P x q vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1
XB2P x parkb vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1
XB1N x q b1 vss sg13_lv_nmos w=1u l=0.13u ng=1             $ two in series: 1 um
XB2N b1 parkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
XC1P ndmp x vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1
XC2P ndmp pdb vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1
XC1N ndmp x c1 vss sg13_lv_nmos w=1u l=0.13u ng=1
XC2N c1 pdb vss vss sg13_lv_nmos w=1u l=0.13u ng=1

* output-side driver on vddf
XDOP go non vddf vdd sg13_lv_pmos w=4u l=0.13u ng=1        $ 25.6 um of switch gate (~65 fF) in ~50 ps
XDON go non vss vss sg13_lv_nmos w=2u l=0.13u ng=1

* dump-side driver on vdump
XDDP gd ndmp vdump vdd sg13_lv_pmos w=6u l=0.13u ng=1      $ 51.2 um of gate (~130 fF); wider for its vsg, vdd - vdump
XDDN gd ndmp vss vss sg13_lv_nmos w=2u l=0.13u ng=1
.ends latch_driver

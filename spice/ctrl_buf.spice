* ctrl_buf: complements of the sequencer's control lines inside trasink_core
* (minimum inverters: NMOS 0.5 um, PMOS 1 um, L = 0.13 um; each drives a few small gates).
.subckt ctrl_buf en_bias boost en_loop rel_clamp en_biasb boostb en_loopb rel_clampb vdd vss
XI1P en_biasb en_bias vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI1N en_biasb en_bias vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2P boostb boost vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI2N boostb boost vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI3P en_loopb en_loop vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI3N en_loopb en_loop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI4P rel_clampb rel_clamp vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XI4N rel_clampb rel_clamp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends ctrl_buf

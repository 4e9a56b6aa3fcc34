.subckt ctrl_buf en_bias boost en_loop rel_clamp park en_biasb boostb en_loopb rel_clampb parkb vdd vss

* complements of the sequencer's lines
XI1P en_biasb en_bias vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1     $ minimum inverters, pmos at 0.25 um for leakage
XI1N en_biasb en_bias vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI2P boostb boost vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1
XI2N boostb boost vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI3P en_loopb en_loop vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1
XI3N en_loopb en_loop vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI4P rel_clampb rel_clamp vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1
XI4N rel_clampb rel_clamp vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
XI5P parkb park vdd vdd sg13_lv_pmos w=1u l=0.25u ng=1
XI5N parkb park vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
.ends ctrl_buf

* env_load: trasink's bench environment (architecture, "Bench environment"), less the supply.
* IREF: 2 uA into the pin, with the source's 50 MOhm and 2 pF (ideal: they model the source).
Iref 0 iref dc 2u
Rref iref 0 50meg
Cref iref 0 2p
* load: the LED driver's input, a diode-connected sg13_lv_pmos W = 80 um, L = 0.5 um,
* 16 fingers, with 2 pF of kit MIM from IOUT to VDD; Vout measures the current into IOUT
XLD ld ld vdd vdd sg13_lv_pmos w=80u l=0.5u ng=16
XCLD ld vdd cap_cmim w=36.5u l=36.5u
Vout ld iout dc 0
* the bench's own input drivers sit on their own source, at the corner's supply
Vdrv vdrv 0 dc {vdd}

# trasink at the crossings of its ranges

Each block's shortest bench was run once, outside CI, at the crossings that the
specification's ranges allow: process against temperature at the low supply, fast and cold at
the high supply, and the two locked extremes with the resistors and capacitors at their other
extreme. The corners are the own [[corner]] entries of benches/crossings/crossings.toml; the
run is `make crossings` on commit d2c080d's circuit, with no mismatch samples: settling, loop,
psrr, wakeup and pd with the unit array as its drawn layout's extraction and every other block
as its schematic, and the bias bench on the schematic (it reads named unit devices, which the
extraction renumbers). The tables below were written from the two run folders by
doc/crossings.py.

Every binding row is met at every crossing. The power-down current is at most 0.607 uA at
the three 85 C crossings, within the 0.7 uA design target. Two figures are short of their
design targets: the output cascode has no margin left at ss, 1.08 V, 85 C at full scale
(-5 mV, the load then leaves it 0.52 V at IOUT), and the 10 MHz stretch row is missed at
three crossings, most at ss, 1.08 V, 85 C. Both are in signoff/pending. Settling at ss,
1.08 V, 85 C reads 70.3 ns; the circuit of cce51e5, before the power-down revisions, reads
68.5 ns there in the same form (`signoff sim benches/crossings/crossings.toml settling
--corner ss_1v08_85c` on that commit). This file's earlier table gave 32.7 ns at that
crossing, which that run does not reproduce. No crossing is kept as a row: no block stopped working at any
of them.

| row | limit | ss, 1.08 V, 85 C (wcs) | ff, 1.08 V, 85 C (bcs) | ff, 1.32 V, -20 C (bcs) | ss, 1.08 V, -20 C, bcs | ff, 1.32 V, 85 C, wcs |
|---|---|---|---|---|---|---|
| psrr_1mhz | <= 0.25 LSB | 0.213 | 0.177 | 0.187 | 0.23 | 0.153 |
| psrr_10mhz | <= 0.25 LSB (stretch) | 0.445 | 0.295 | 0.249 | 0.33 | 0.246 |
| settling | <= 300 ns | 70.3 | 63.6 | 35.8 | 49.5 | 52.7 |
| wakeup | <= 3 us | 1.83 | 1.99 | 1.73 | 1.72 | 1.97 |
| pd_current | <= 1 uA | 0.0222 | 0.476 | 0.0841 | 0.00426 | 0.607 |
| pd_current_iref | <= 1 uA (own) | 0.0218 | 0.45 | 0.0839 | 0.00426 | 0.582 |
| pm_code0 | >= 45 deg | 73.7 | 70.1 | 68.2 | 69.3 | 72.5 |
| pm_full_scale | >= 45 deg | 77.6 | 72.8 | 70.6 | 71.8 | 74.7 |

| bias bench figure | ss, 1.08 V, 85 C (wcs) | ff, 1.08 V, 85 C (bcs) | ff, 1.32 V, -20 C (bcs) | ss, 1.08 V, -20 C, bcs | ff, 1.32 V, 85 C, wcs |
|---|---|---|---|---|---|
| margin_unit7_code255_v | 0.117 | 0.107 | 0.105 | 0.101 | 0.125 |
| margin_mc_code0_v | 0.179 | 0.0667 | 0.201 | 0.272 | 0.0858 |
| margin_mp2_code0_v | 0.0822 | 0.0772 | 0.0765 | 0.074 | 0.0837 |
| margin_mp2c_code0_v | 0.0386 | 0.174 | 0.456 | 0.143 | 0.376 |
| margin_moc_code255_v | -0.00488 | 0.114 | 0.433 | 0.0902 | 0.343 |
| sum_vx_code0_mv | -0.579 | 1.11 | 1.59 | -0.794 | 2.1 |
| sum_vx_code255_mv | -2.84 | -0.29 | 0.993 | -2.05 | 1.1 |
| iout_code255_ua | 199 | 202 | 200 | 198 | 203 |


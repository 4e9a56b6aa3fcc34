# trasink: linearity at twice the code period

The linearity bench samples each code 0.95 of the code period (2 us) after its strobe. To
show that the samples are settled, two mismatch samples at fast_hot and two at ff, 1.08 V,
85 C (the corners with the slowest tail of the first circuit) were run at code periods of
2 us and 4 us. The run is `make period` (`signoff sim
benches/crossings/crossings.toml linearity --corner fast_hot,ff_1v08_85c --samples 2 --at
tc=2u,4u`) on the schematic of this version; doc/period.py wrote the table from its folder.
The difference is the largest over the 256 codes, in LSB of the 2 us run.

| corner | sample | max difference, LSB | at code | DNL 2 us / 4 us, LSB | INL 2 us / 4 us, LSB | within 0.02 LSB |
|---|---|---|---|---|---|---|
| ff, 1.32 V, 85 C, bcs | 1 | 0.0001 | 255 | 0.186 / 0.186 | 0.242 / 0.242 | yes |
| ff, 1.32 V, 85 C, bcs | 2 | 0.0001 | 255 | 0.186 / 0.186 | 0.222 / 0.222 | yes |
| ff, 1.08 V, 85 C, bcs | 1 | 0.0001 | 255 | 0.183 / 0.183 | 0.237 / 0.237 | yes |
| ff, 1.08 V, 85 C, bcs | 2 | 0.0001 | 255 | 0.183 / 0.183 | 0.217 / 0.217 | yes |

Every sampled code agrees within 0.0001 LSB, well inside the 0.02 LSB asked, so the 2 us
period of the linearity bench samples settled currents at the hot corners.

# trasink: linearity at twice the code period

The linearity bench samples each code 0.95 of the code period (2 us) after its strobe. To
show that the samples are settled, two mismatch samples at fast_hot and two at ff, 1.08 V,
85 C (the corners with the slowest tail of the first circuit) were run at code periods of
2 us and 4 us. The run is `make period` (`signoff sim
benches/crossings/crossings.toml linearity --corner fast_hot,ff_1v08_85c --samples 2 --at
tc=2u,4u`) on the schematic, with the bus moving as STB falls; doc/period.py wrote the table
from its folder. The unit array's netlist in that run had the 91 dummies of the drawn array
in place of 16. Dummies carry no current, but they take mismatch draws, so the devices after
them in the netlist drew other values, and the DNL and INL differ from the clean-clone run's.
With 16 dummies the new bus timing alone moved the DNL of typical sample 2 by 3e-6 LSB.
The difference is the largest over the 256 codes, in LSB of the 2 us run.

| corner | sample | max difference, LSB | at code | DNL 2 us / 4 us, LSB | INL 2 us / 4 us, LSB | within 0.02 LSB |
|---|---|---|---|---|---|---|
| ff, 1.32 V, 85 C, bcs | 1 | 0.0001 | 255 | 0.185 / 0.185 | 0.229 / 0.229 | yes |
| ff, 1.32 V, 85 C, bcs | 2 | 0.0001 | 255 | 0.185 / 0.185 | 0.220 / 0.220 | yes |
| ff, 1.08 V, 85 C, bcs | 1 | 0.0001 | 255 | 0.182 / 0.182 | 0.224 / 0.224 | yes |
| ff, 1.08 V, 85 C, bcs | 2 | 0.0001 | 255 | 0.181 / 0.181 | 0.215 / 0.215 | yes |

Every sampled code agrees within 0.0001 LSB, well inside the 0.02 LSB asked, so the 2 us
period of the linearity bench samples settled currents at the hot corners.

# trasink: linearity of the transistors over the full mismatch run

The locked rows dnl and inl are judged in CI on the real-number model, with parameters from
block runs of the extracted array at each corner and sample (bench linearity). This record
holds the transistor sweep itself, the deck benches/linearity.sp (bench linearity_sweep) on
the extracted array, with 10 mismatch samples at each of the corners typical, slow_cold,
fast_hot. Sample k is drawn with seed k, as in CI. DNL and INL take the endpoint fit
(tools/trameas), and a run counts only when every switch gate was at its level at every
code. A run that failed or printed no figure is listed as failed. The limits are 0.7 LSB of
DNL and 1.0 LSB of INL.

Written by `make linearity_full`, which ran `signoff sim signoff/trasink.toml
linearity_sweep --corner typical,slow_cold,fast_hot --samples 10 -j 8 --out
build/linearity_full`, on commit 4054389 with uncommitted changes.

| | typical DNL, LSB | typical INL, LSB | slow_cold DNL, LSB | slow_cold INL, LSB | fast_hot DNL, LSB | fast_hot INL, LSB |
|---|---|---|---|---|---|---|
| worst (sample) | 0.360 (1) | 0.290 (1) | 0.400 (1) | 0.303 (1) | 0.315 (1) | 0.362 (1) |
| samples measured | 10 of 10 | 10 of 10 | 10 of 10 | 10 of 10 | 10 of 10 | 10 of 10 |
| sample 1 | 0.360 | 0.290 | 0.400 | 0.303 | 0.315 | 0.362 |
| sample 2 | 0.087 | 0.135 | 0.092 | 0.129 | 0.086 | 0.223 |
| sample 3 | 0.210 | 0.168 | 0.255 | 0.175 | 0.173 | 0.254 |
| sample 4 | 0.085 | 0.166 | 0.093 | 0.160 | 0.090 | 0.276 |
| sample 5 | 0.130 | 0.190 | 0.155 | 0.192 | 0.106 | 0.285 |
| sample 6 | 0.153 | 0.164 | 0.168 | 0.168 | 0.134 | 0.225 |
| sample 7 | 0.140 | 0.152 | 0.147 | 0.145 | 0.122 | 0.239 |
| sample 8 | 0.254 | 0.223 | 0.306 | 0.233 | 0.208 | 0.278 |
| sample 9 | 0.155 | 0.165 | 0.186 | 0.162 | 0.134 | 0.265 |
| sample 10 | 0.191 | 0.165 | 0.212 | 0.164 | 0.162 | 0.221 |

Every measured sample is within both limits.

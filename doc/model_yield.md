# trasink: linearity yield of the real-number model

The real-number model (model/trasink_model.sv) is run over 1,000 mismatch samples at each
corner, and its DNL and endpoint INL are held to the limits of the rows dnl (0.7 LSB) and
inl (1.0 LSB). A sample fails when either figure is over its limit or when its runs do not
give both figures.

## How it is made

`make model_yield` writes this file from the project root. It first runs the model bench
once at each corner without mismatch (`signoff sim signoff/trasink.toml model --samples 0`).
The bench model_sample of benches/model_yield/model_yield.toml then runs every sample
(`signoff sim ... model_sample --samples 1000`), in `MODEL_YIELD_JOBS` parallel runs (6
unless given) of one ngspice thread each. `MODEL_YIELD_SAMPLES` sets the number of samples,
1,000 in this record.

Sample k is drawn with seed k (`.option seed=k` in signoff's header, with the kit's mismatch
models), so the seeds run from 1 to 1,000 at every corner. Each sample's bit currents and
output conductances come from its own run of the block deck (benches/model/blocks.sp) on the
model bench's netlist, the drawn array's extraction with the other cells' schematics. Every
sample's netlist is compared with that of the nominal run, and one that differs counts as a
failure.

The other terms come from the nominal run at each corner: the pin current at code 0 against
the pin voltage, the gain and the summing node's offset from its one run of the macro's
codes (benches/model/codes.sp), and the load's table from its run of benches/model/load.sp.
The codes deck's transient is too costly to run for every sample. Its terms shift or scale
the transfer, or move each bit current through its output conductance nearly in proportion
to the bit's weight, so the endpoint fit removes almost all of a sample's own departure from
them. For the same reason the block deck's gate line is not compared with the macro's, as
the model bench does in its own mismatch runs.

The model's static transfer is evaluated in Icarus by model/tb_transfer.sv, compiled once
and run with each sample's parameters as +params. It finds the pin voltage on the load as
the model bench's sweep (model/tb_sweep.sv) does, but leaves out that sweep's time stepping
of 500 ns a code, which costs about 4 s of CPU a sample and settles every code to the same
current. DNL and INL are measured by tools/trameas (endpoint fit), as in benches/model.py.

On the nominal parameters of typical, slow_cold and fast_hot, the static transfer and the
timed sweep write the same current at every code.

## Results

### typical (tt, 1.2 V, 27 C)

| figure | DNL | INL |
|---|---|---|
| limit (LSB) | 0.7 | 1.0 |
| worst (LSB) | 0.5428 (seed 473) | 0.3755 (seed 521) |
| mean (LSB) | 0.1748 | 0.1758 |
| sigma (LSB) | 0.0838 | 0.0468 |
| samples over the limit | 0 | 0 |

1,000 samples were run and 0 failed to simulate. The yield is 100.0 % (1,000 of 1,000
samples within both limits).

### slow_cold (ss, 1.08 V, -20 C)

| figure | DNL | INL |
|---|---|---|
| limit (LSB) | 0.7 | 1.0 |
| worst (LSB) | 0.6229 (seed 521) | 0.4104 (seed 521) |
| mean (LSB) | 0.1989 | 0.1759 |
| sigma (LSB) | 0.0952 | 0.0534 |
| samples over the limit | 0 | 0 |

1,000 samples were run and 0 failed to simulate. The yield is 100.0 % (1,000 of 1,000
samples within both limits).

### fast_hot (ff, 1.32 V, 85 C)

| figure | DNL | INL |
|---|---|---|
| limit (LSB) | 0.7 | 1.0 |
| worst (LSB) | 0.4728 (seed 473) | 0.4091 (seed 260) |
| mean (LSB) | 0.1516 | 0.2555 |
| sigma (LSB) | 0.0700 | 0.0372 |
| samples over the limit | 0 | 0 |

1,000 samples were run and 0 failed to simulate. The yield is 100.0 % (1,000 of 1,000
samples within both limits).

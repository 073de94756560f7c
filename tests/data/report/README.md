# Report test fixtures

- `opamp_run/`: values.csv, table.md and the 40 offset sample logs (run.log only) of one `signoff run signoff/opamp.toml` on the schematic, copied from build/signoff/opamp/spec/. The other files of each run folder are left out.
- `supply_samples/`: values.csv and the three sample logs of `signoff sim` of benches/supply.sp with `--samples 3` on the schematic, run with `samples.limits.toml`, whose two rows take the supply current on the samples, one with a sigma statistic and one without.
- `mc.limits.toml`, `mc_negative.csv`, `mc_positive.csv`, `mc_logs/`: hand-written samples 1.5, -2.5, 0.5 and 2.0 mV and their negatives, whose mean and sigma the tests work out by hand.

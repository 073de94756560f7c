# Report test fixtures

- `opamp_run/`: values.csv, table.md and the 40 offset sample logs (run.log only) of one `signoff run signoff/opamp.toml -j 6` on the extracted layout of commit 72827f7 with the locked limits that first held the mismatch rows, copied from build/signoff/opamp/spec/. It is the first run with those rows, and it misses two of them: slew_rise_mismatch (6 of 40 samples) and supply_current_mismatch (5 of 40). The other files of each run folder are left out.
- `supply_samples/`: values.csv and the three sample logs of `signoff sim` of benches/supply.sp with `--corner tt --samples 3 --schematic` at commit 57adf31, run with a configuration that includes `samples.limits.toml`, whose two rows take the supply current on the samples, one with a sigma statistic and one without.
- `mc.limits.toml`, `mc_negative.csv`, `mc_positive.csv`, `mc_logs/`: hand-written samples 1.5, -2.5, 0.5 and 2.0 mV and their negatives, whose mean and sigma the tests work out by hand.

The `.log` files here are kept in git by a negated pattern in `.gitignore`, which otherwise hides every `.log`.

# A second draw of mismatch samples at tt

Stand-in record for tests/test_datasheet.py, in the form that
scripts/record_draw.py writes.
`signoff sim signoff/shaqo.toml osc --corner tt --at temp=27 --samples 20 --seed 7`.
The tree that ran was at commit 0000000.

| Sample | Phase departure (deg) | I2/I1 | I1 (uA) | Pin DC (uA) | Start-up peak ratio |
|---|---|---|---|---|---|
| 1 | +0.50 | 1.010 | 40.1 | 1.10 | 1.20 |

The spread of each figure over the samples that printed it:

| Figure | Mean | Sigma | Lowest | Highest | Aim | Outside |
|---|---|---|---|---|---|---|
| Phase departure (deg) | +0.50 | 0.1 | +0.40 | +0.60 | -1.5 to 1.5 | 0 of 2 |
| Pin DC (uA) | 1.10 | 0.2 | 0.90 | 1.30 | at most 2 | 0 of 2 |

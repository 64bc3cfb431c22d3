# A second draw of mismatch samples at tt

Written by scripts/record_draw.py on 2026-12-26 from the logs of
`signoff sim signoff/shaqo.toml osc --corner tt --at temp=27 --samples 20 --seed 7`.
The tree that ran was at commit not recorded, since the record was rewritten from earlier logs.
The core is the extracted layout, and the bias, loop and hold are schematics.
The seed 7 draws other samples than CI's default draw. The aims of
phase departure and I2/I1 are the plan's for this draw, the others are the
limits of the specification's rows, and none of them gates anything here.
A figure outside its aim is marked.

| Sample | Phase departure (deg) | I2/I1 | I1 (uA) | Pin DC (uA) | Start-up peak ratio |
|---|---|---|---|---|---|
| 70001 | -0.93 | 1.030 (outside) | 37.6 | 2.41 (outside) | 1.53 (outside) |
| 70002 | +1.15 | 1.006 | 39.6 | 2.51 (outside) | 1.69 (outside) |
| 70003 | +0.85 | 1.005 | 40.5 | 1.30 | 1.07 |
| 70004 | -0.40 | 0.972 | 35.6 | 1.76 | 1.64 (outside) |
| 70005 | -0.59 | 0.961 (outside) | 42.7 | 2.50 (outside) | 1.10 |
| 70006 | -0.60 | 1.020 | 37.3 | 3.20 (outside) | 1.37 |
| 70007 | +0.41 | 0.956 (outside) | 43.3 | 2.19 (outside) | 1.62 (outside) |
| 70008 | +0.51 | 0.986 | 39.5 | 2.18 (outside) | 1.79 (outside) |
| 70009 | -0.50 | 0.968 (outside) | 39.2 | 2.36 (outside) | 1.45 |
| 70010 | -0.75 | 1.030 (outside) | 39.5 | 1.92 | 2.44 (outside) |
| 70011 | +0.75 | 0.992 | 42.7 | 1.49 | 1.63 (outside) |
| 70012 | -1.11 | 0.980 | 34.2 | 1.70 | 1.90 (outside) |
| 70013 | +0.50 | 1.003 | 41.1 | 1.24 | 1.18 |
| 70014 | -1.20 | 0.970 | 42.1 | 1.97 | 1.41 |
| 70015 | +0.73 | 1.005 | 42.3 | 1.67 | 1.24 |
| 70016 | -0.82 | 0.974 | 39.8 | 1.52 | 2.37 (outside) |
| 70017 | +0.49 | 0.957 (outside) | 37.1 | 2.61 (outside) | 1.20 |
| 70018 | +1.19 | 0.992 | 37.6 | 2.06 (outside) | 2.16 (outside) |
| 70019 | +1.01 | 1.024 | 38.9 | 2.09 (outside) | 1.29 |
| 70020 | -0.67 | 1.009 | 38.0 | 2.19 (outside) | 1.08 |

The spread of each figure over the samples that printed it:

| Figure | Mean | Sigma | Lowest | Highest | Aim | Outside |
|---|---|---|---|---|---|---|
| Phase departure (deg) | +0.00 | 0.822 | -1.20 | +1.19 | -1.5 to 1.5 | 0 of 20 |
| I2/I1 | 0.992 | 0.0242 | 0.956 | 1.030 | 0.97 to 1.03 | 6 of 20 |
| I1 (uA) | 39.4 | 2.48 | 34.2 | 43.3 | 32 to 48 | 0 of 20 |
| Pin DC (uA) | 2.04 | 0.488 | 1.24 | 3.20 | at most 2 | 11 of 20 |
| Start-up peak ratio | 1.56 | 0.41 | 1.07 | 2.44 | at most 1.5 | 10 of 20 |

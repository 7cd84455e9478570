# Layout check: trio_gain_set_ln_pair

**PASS**: the fingers found in the GDS (not in the plan), per matched device the centroid of A and of B (gate-area weighted), the dummies at both ends of every run of fingers, the orientation of every finger, and the pair's dR/R under a linear V_T gradient. Limits (docs/spec.md "Pair layout"): centroid offset <= 0.01 um in x and y for every device with an even number of fingers per cell; A's drain-left minus drain-right equal to B's; a dummy at both ends of every run (a run ends where the next gate is more than 2.0 um away); |dR/R| <= 0.005 % under 1 mV / 100 um in x and in y.

| device | fingers A / B | W / L [um] | centroid A [um] | centroid B [um] | dx [um] | dy [um] | drain L-R A / B | poly A / B | status |
|---|---|---|---|---|---|---|---|---|---|
| M2 | 2 / 2 | 2.27 / 8.12 | (67.810, 15.715) | (67.810, 15.715) | +0.0000 | +0.0000 | +0 / +0 | V2/V2 | PASS |
| M3 | 4 / 4 | 0.655 / 8.12 | (67.810, 6.093) | (67.810, 6.093) | +0.0000 | +0.0000 | +0 / +0 | V4/V4 | PASS |
| M1 | 4 / 4 | 2.9 / 9 | (67.810, 25.400) | (67.810, 25.400) | +0.0000 | +0.0000 | +0 / +0 | V4/V4 | PASS |
| MN | 2 / 2 | 0.655 / 8.12 | (67.810, 6.093) | (67.810, 6.093) | +0.0000 | +0.0000 | +0 / +0 | V2/V2 | PASS |
| MP | 2 / 2 | 2.98 / 9 | (67.810, 25.360) | (67.810, 25.360) | +0.0000 | +0.0000 | +0 / +0 | V2/V2 | PASS |
| MNR | 4 / 4 | 0.655 / 8.12 | (67.310, 2.717) | (67.310, 2.717) | +0.0000 | +0.0000 | -4 / -4 | V4/V4 | PASS |
| MR | 20 / 20 | 0.3 / 1.74 | (67.810, 30.630) | (67.810, 30.630) | +0.0000 | +0.0000 | +0 / +0 | V20/V20 | PASS |
| MT3 | 8 / 8 | 0.3 / 1.74 | (67.810, 35.270) | (67.810, 35.270) | +0.0000 | +0.0000 | +0 / +0 | V8/V8 | PASS |
| MT2 | 4 / 4 | 0.3 / 1.74 | (67.810, 30.630) | (67.810, 30.630) | +0.0000 | +0.0000 | +0 / +0 | V4/V4 | PASS |
| MT1 | 2 / 2 | 0.3 / 1.74 | (67.810, 35.270) | (67.810, 35.270) | -0.0000 | +0.0000 | +0 / +0 | V2/V2 | PASS |
| MT0 | 1 / 1 | 0.3 / 1.74 | (45.370, 35.270) | (90.250, 35.270) | -44.8800 | +0.0000 | +1 / -1 | V1/V1 | REPORTED |
| MS3 | 8 / 8 | 0.6 / 0.5 | (67.810, 35.120) | (67.810, 35.120) | +0.0000 | +0.0000 | +0 / +0 | V8/V8 | PASS |
| MS2 | 4 / 4 | 0.6 / 0.5 | (67.810, 30.780) | (67.810, 30.780) | +0.0000 | +0.0000 | +0 / +0 | V4/V4 | PASS |
| MS1 | 2 / 2 | 0.6 / 0.5 | (67.810, 35.120) | (67.810, 35.120) | +0.0000 | +0.0000 | +0 / +0 | V2/V2 | PASS |
| MS0 | 1 / 1 | 0.6 / 0.5 | (47.870, 35.120) | (87.750, 35.120) | -39.8800 | +0.0000 | +1 / -1 | V1/V1 | REPORTED |

Reported, not judged: MT0 (one finger per cell (bit 0 of the DAC: 1 LSB of 2**B - 1), mirrored about the centre); MS0 (one finger per cell (bit 0 of the DAC: 1 LSB of 2**B - 1), mirrored about the centre).

## Gradient: 1 mV / 100 um of V_T

Pair dR/R (R_A - R_B)/R: **+0.00e+00 %** along x, **+0.00e+00 %** along y (limit 0.005 %); offset A - B +0.00e+00 mV (x), +0.00e+00 mV (y), which the per-cell trim removes. From the drawn centroids and each device's sensitivity of R_eq (ngspice, V_T of that device stepped, V_C,min, mid code, typ 27 C): M2 and M3 set R_eq; M1, MN, MP, MR, MNR and the DAC set the offset.

| device | dR/R x [%] | dR/R y [%] | dV_os x [mV] | dV_os y [mV] |
|---|---|---|---|---|
| M2 | +0.00e+00 | +0.00e+00 | +0.00e+00 | +0.00e+00 |
| M3 | +0.00e+00 | +0.00e+00 | +0.00e+00 | +0.00e+00 |
| M1 | -0.00e+00 | -0.00e+00 | -0.00e+00 | -0.00e+00 |
| MN | -0.00e+00 | -0.00e+00 | -0.00e+00 | -0.00e+00 |
| MP | +0.00e+00 | +0.00e+00 | +0.00e+00 | +0.00e+00 |
| MNR | -0.00e+00 | -0.00e+00 | -0.00e+00 | -0.00e+00 |
| MR | +0.00e+00 | +0.00e+00 | +0.00e+00 | +0.00e+00 |
| MT3 | -0.00e+00 | -0.00e+00 | -0.00e+00 | -0.00e+00 |
| MT2 | +0.00e+00 | +0.00e+00 | +0.00e+00 | +0.00e+00 |
| MT1 | -0.00e+00 | +0.00e+00 | -0.00e+00 | +0.00e+00 |
| MT0 | -0.00e+00 | +0.00e+00 | -0.00e+00 | +0.00e+00 |
| MS3 | +0.00e+00 | +0.00e+00 | +0.00e+00 | +0.00e+00 |
| MS2 | +0.00e+00 | +0.00e+00 | +0.00e+00 | +0.00e+00 |
| MS1 | +0.00e+00 | +0.00e+00 | +0.00e+00 | +0.00e+00 |
| MS0 | -0.00e+00 | +0.00e+00 | -0.00e+00 | +0.00e+00 |

## Runs of fingers (dummies at both ends)

| y [um] | x [um] | fingers | ends | |
|---|---|---|---|---|
| 2.72 | 24.00 .. 111.62 | 10 | dummy / dummy | ok |
| 6.09 | 6.50 .. 129.12 | 14 | dummy / dummy | ok |
| 15.71 | 25.63 .. 44.08 | 3 | dummy / dummy | ok |
| 15.71 | 50.50 .. 85.12 | 4 | dummy / dummy | ok |
| 15.71 | 91.54 .. 109.99 | 3 | dummy / dummy | ok |
| 25.36 | 0.34 .. 135.28 | 14 | dummy / dummy | ok |
| 30.78 | 5.98 .. 129.64 | 58 | dummy / dummy | ok |
| 35.12 | 22.38 .. 113.24 | 46 | dummy / dummy | ok |

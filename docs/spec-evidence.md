# Spec evidence (pre-layout, ngspice on the kit's models)

Written by `trio-ohm spec-evidence`; the reasoning per row is in docs/spec.md. Worst case over typ/ff/ss/fs/sf at 27 C and typ at -40 C and 125 C, trim searched per condition; Monte Carlo 200 draws (seed 11) at typ, 27 C; pole from the schematic's own device capacitance.

| row | limit | gain-set | filter-tune | micro-bias |
|---|---|---|---|---|
| R_max/R_min over the V_C range [:1] | >= 1.400 | 1.420 | 1.440 | 1.420 |
| Quiescent current [uA] | <= 40.0 | 18.5 | 34.8 | 16.8 |
| Pole f_C at R_max (C_p from extraction) [MHz] | >= 20.0 | 46.3 | 56.3 | 45.5 |
| THD at 100 mV peak, 1 MHz [%] | <= 1.000 | 0.495 | 0.508 | 0.513 |
| Zero-current offset, untrimmed 3 sigma [mV] | <= 20.00 | 9.64 | 10.52 | 9.36 |
| Zero-current offset after trim [mV] | <= 2.00 | 1.30 | 1.20 | 1.23 |
| Pair mismatch in R_eq, sigma [%] | <= 0.500 | 0.291 | 0.227 | 0.306 |
| Area [um^2] | <= 3000 | 2641 | 2657 | 2698 |
| untrimmed offset at the worst corner [mV] | (reported) | 37.1 | 38.8 | 37.7 |
| offset drift over -40..125 C after a 27 C trim [mV] | (reported) | 25.6 | 32.7 | 27.8 |
| THD of a 1 MHz transient at typ [%] | (reported) | 0.401 | 0.369 | 0.387 |
| C_p of the schematic [fF] | (reported) | 115 | 177 | 106 |

| block | R_eq at typ [kohm] | V_C [V] | trim bits | M2 bulk | trim monotonic |
|---|---|---|---|---|---|
| gain-set | 20.00 .. 29.98 | 2.500 .. 3.157 | 7 | iso | yes |
| filter-tune | 10.50 .. 16.00 | 2.500 .. 3.199 | 7 | iso | yes |
| micro-bias | 22.00 .. 32.98 | 2.500 .. 3.160 | 7 | iso | yes |

# Spec evidence (pre-layout, ngspice on the kit's models)

Written by `trio-ohm spec-evidence`; the reasoning per row is in docs/spec.md. Worst case over typ/ff/ss/fs/sf at 27 C and typ at -40 C and 125 C, trim searched per condition; Monte Carlo 200 draws (seed 11) at typ, 27 C; pole from the schematic's own device capacitance.

| row | limit | gain-set | filter-tune | micro-bias |
|---|---|---|---|---|
| R_max/R_min over the V_C range [:1] | >= 1.400 | 1.421 | 1.440 | 1.422 |
| Quiescent current [uA] | <= 40.0 | 17.8 | 33.3 | 16.1 |
| Pole f_C at R_max (C_p from extraction) [MHz] | >= 20.0 | 46.3 | 56.2 | 45.4 |
| THD at 100 mV peak, 1 MHz [%] | <= 1.000 | 0.503 | 0.486 | 0.510 |
| Zero-current offset, untrimmed 3 sigma [mV] | <= 20.00 | 6.94 | 7.20 | 6.87 |
| Zero-current offset after trim [mV] | <= 2.00 | 0.66 | 0.87 | 0.87 |
| Pair mismatch in R_eq, sigma [%] | <= 0.500 | 0.290 | 0.228 | 0.307 |
| Area [um^2] | <= 3000 | 2690 | 2794 | 2733 |
| untrimmed offset at the worst corner [mV] | (reported) | 48.1 | 48.6 | 48.8 |
| offset drift over -40..125 C after a 27 C trim [mV] | (reported) | 40.5 | 45.5 | 41.2 |
| THD of a 1 MHz transient at typ [%] | (reported) | 0.395 | 0.390 | 0.395 |
| C_p of the schematic [fF] | (reported) | 115 | 177 | 106 |

| block | R_eq at typ [kohm] | V_C [V] | trim bits | M2 bulk | trim monotonic |
|---|---|---|---|---|---|
| gain-set | 20.00 .. 30.00 | 2.500 .. 3.160 | 7 | iso | yes |
| filter-tune | 10.50 .. 16.00 | 2.500 .. 3.191 | 7 | iso | yes |
| micro-bias | 22.00 .. 33.02 | 2.500 .. 3.160 | 7 | iso | yes |

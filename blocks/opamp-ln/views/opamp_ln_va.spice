* trio-ohm 0.1.0: the Verilog-A macro-model of opamp_ln (load opamp_ln.osdi with pre_osdi)
.subckt opamp_ln inp inn out vdd vss
N1 inp inn out vdd vss opamp_ln_va_model
.ends
.model opamp_ln_va_model opamp_ln_va

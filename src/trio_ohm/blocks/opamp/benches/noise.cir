* noise.cir -- input-referred noise of the op-amp (opamp.spice, subckt opamp)
* How: open loop at DC operating point mid-rail. The output is fed back to inn through
* a 1 TH inductor (DC follower, open at AC) and inn is held to AC ground by 1 kF, so the
* AC transfer inp->out is the open-loop gain. .noise refers the output noise to the
* source Vin at inp: inoise_spectrum is the input-referred density (V/rtHz).
* Measures: en at 10 Hz and 1 kHz (flicker region) and the white floor (minimum of the density
* between 10 kHz and 1 MHz, the flat part below the unity-gain frequency), plus 100 kHz.
* Run: cd src/trio_ohm/blocks/opamp/benches && cp $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/.spiceinit . && PDK=ihp-sg13g2 ngspice -b noise.cir
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.include ../opamp.spice
.options num_threads=1
.temp 27
Vdd vdd 0 3.3
Vin inp 0 dc 1.65 ac 1
XA inp inn out vdd 0 opamp
LF out inn 1T
CF inn 0 1k
CL out 0 5p
.control
* dec 10 from 1 Hz: point i is at 10^(i/10) Hz (10 = 10 Hz, 30 = 1 kHz, 40 = 10 kHz, 50 = 100 kHz, 60 = 1 MHz)
noise v(out) Vin dec 10 1 10Meg 0
setplot noise1
let en = inoise_spectrum
let f = frequency
let en_10 = en[10]
let en_1k = en[30]
let en_100k = en[50]
let en_1meg = en[60]
let en_white = vecmin(en[40,60])
print f[10] f[30] f[60] en_10 en_1k en_100k en_1meg en_white
.endc
.end

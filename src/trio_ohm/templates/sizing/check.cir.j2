* trio-ohm sizing check: the sized cell at corner {{ corner }}, {{ temp }} C, trim at mid code {{ mid_code }}
* I-V of the terminal around signal ground for each V_C; iv_<k>.txt holds V(in) and the current into the cell.
.lib {{ model_lib }} {{ section }}
.temp {{ temp }}
.options num_threads=1
VDD vdd 0 {{ supply }}
VSG sg 0 {{ v_sg }}
VC vc 0 {{ vc_list[0] }}
VIN in 0 {{ v_sg }}
XM1 in sg vdd vdd {{ m1.model }} w={{ m1.w }} l={{ m1.l }} ng={{ m1.ng }} m={{ m1.m }}
* trim DAC at mid code: reference MNR -> diode MR (N_REF units, folded) sets node gt; {{ mid_code }} units on (folded as the DAC's bits)
{% for k in range(mnr.ns) %}
XMNR{{ k }} {{ "gt" if loop.last else "nr%d" % (k + 1) }} sg {{ "0" if k == 0 else "nr%d" % k }} 0 {{ mnr.model }} w={{ mnr.w }} l={{ mnr.l }} ng=1 m=1
{% endfor %}
XMR gt gt vdd vdd {{ mr.model }} w={{ mr.w }} l={{ mr.l }} ng={{ mr.ng }} m=1
XMS ts0 0 vdd vdd {{ sw.model }} w={{ sw.w }} l={{ sw.l }} ng={{ sw.ng }} m=1
XMT in gt ts0 vdd {{ mt.model }} w={{ mt.w }} l={{ mt.l }} ng={{ mt.ng }} m=1
XM2 in vc sg {{ "sg" if m2_bulk == "iso" else "0" }} {{ m2.model }} w={{ m2.w }} l={{ m2.l }} ng={{ m2.ng }} m={{ m2.m }}
XM3 in in 0 0 {{ m3.model }} w={{ m3.w }} l={{ m3.l }} ng={{ m3.ng }} m={{ m3.m }}
.control
set wr_singlescale
{% for vc in vc_list %}
alter VC dc={{ vc }}
dc VIN {{ v_sg - sweep }} {{ v_sg + sweep }} {{ step }}
let iin = -i(VIN)
let isup = -i(VDD)
wrdata iv_{{ loop.index0 }}.txt iin isup
{% endfor %}
echo RESULT done 1
.endc
.end

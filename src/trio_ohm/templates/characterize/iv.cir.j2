* trio-ohm device characterization: {{ device.model }} at corner {{ corner }} ({{ section }}), {{ temp }} C
* Source at 0 V; voltages carry the sign of the device ({{ "+" if sign > 0 else "-" }}).
* lin_vsb<k>.txt : V_GS sweep at |V_DS| = {{ vds_lin }} V for each |V_SB|     (V_T0, gamma, k')
* diode.txt      : diode-connected sweep, V_DS = V_GS                      (k'_sat, the M3 view)
* sat.txt        : |V_DS| sweep at |V_GS| = V_T + {{ vov_lambda }} V (from the lin sweep) (lambda)
.lib {{ model_lib }} {{ section }}
.temp {{ temp }}
.options num_threads=1

VG g 0 0
VD d 0 {{ sign * vds_lin }}
VB b 0 0
{% for l in lengths %}
VI{{ loop.index }} d d{{ loop.index }} 0
XM{{ loop.index }} d{{ loop.index }} g 0 b {{ device.model }} w={{ w }} l={{ l }} ng=1 m=1
{% endfor %}
* diode-connected copies (gate = drain)
VGD gd 0 0
{% for l in lengths %}
VJ{{ loop.index }} gd gd{{ loop.index }} 0
XD{{ loop.index }} gd{{ loop.index }} gd 0 0 {{ device.model }} w={{ w }} l={{ l }} ng=1 m=1
{% endfor %}

.control
set wr_singlescale
set wr_vecnames
{% for vsb in vsb_list %}
alter VB dc={{ -sign * vsb }}
dc VG 0 {{ sign * vgs_max }} {{ sign * 0.01 }}
wrdata lin_vsb{{ loop.index0 }}.txt {% for l in lengths %}i(VI{{ loop.index }}) {% endfor %}

{% endfor %}
alter VB dc=0
dc VGD 0 {{ sign * vgs_max }} {{ sign * 0.01 }}
wrdata diode.txt {% for l in lengths %}i(VJ{{ loop.index }}) {% endfor %}

{% for l in lengths %}
alter VG dc={{ sign * vg_sat[loop.index0] }}
dc VD 0 {{ sign * vgs_max }} {{ sign * 0.01 }}
wrdata sat{{ loop.index }}.txt i(VI{{ loop.index }})
{% endfor %}
echo RESULT done 1
.endc
.end

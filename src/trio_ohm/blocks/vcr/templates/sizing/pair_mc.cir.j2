* trio-ohm sizing: pair mismatch of two sized cells (trim at mid code {{ mid_code }}, its units drawn as one device),
* {{ runs }} draws of the kit's local mismatch (seeds {{ seed }}..{{ seed + runs - 1 }}), corner {{ corner }}, {{ temp }} C:
* each cell's terminal floats to its zero-current point (dc 0 current source); R_eq = |V(in)| of a unit AC current,
* per V_C. The bench `mc` measures the whole cell with its real DAC later.
{{ lib_line }}
.temp {{ temp }}
.options num_threads=1
VDD vdd 0 {{ supply }}
Vsg sg 0 {{ v_sg }}
Vvc vc 0 {{ vc_list[0] }}
{% for s in ("a", "b") %}
I{{ s }} 0 in{{ s }} dc 0 ac 1
XM1{{ s }} in{{ s }} gp{{ s }} vdd vdd {{ m1.model }} w={{ m1.w }} l={{ m1.l }} ng={{ m1.ng }} m=1
XMP{{ s }} gp{{ s }} gp{{ s }} vdd vdd {{ mp.model }} w={{ mp.w }} l={{ mp.l }} ng={{ mp.ng }} m=1
XMN{{ s }} gp{{ s }} sg 0 0 {{ mn.model }} w={{ mn.w }} l={{ mn.l }} ng={{ mn.ng }} m=1
{% for k in range(mnr.ns) %}
XMNR{{ s }}{{ k }} {{ "gt" ~ s if loop.last else "nr%s%d" % (s, k + 1) }} sg {{ "0" if k == 0 else "nr%s%d" % (s, k) }} 0 {{ mnr.model }} w={{ mnr.w }} l={{ mnr.l }} ng=1 m=1
{% endfor %}
XMR{{ s }} gt{{ s }} gt{{ s }} vdd vdd {{ mr.model }} w={{ mr.w }} l={{ mr.l }} ng={{ mr.ng }} m=1
XMS{{ s }} ts{{ s }} 0 vdd vdd {{ sw.model }} w={{ sw.w }} l={{ sw.l }} ng={{ sw.ng }} m=1
XMT{{ s }} in{{ s }} gt{{ s }} ts{{ s }} vdd {{ mt.model }} w={{ mt.w }} l={{ mt.l }} ng={{ mt.ng }} m=1
XM2{{ s }} in{{ s }} vc sg in{{ s }} {{ m2.model }} w={{ m2.w }} l={{ m2.l }} ng={{ m2.ng }} m=1
XM3{{ s }} in{{ s }} in{{ s }} 0 0 {{ m3.model }} w={{ m3.w }} l={{ m3.l }} ng={{ m3.ng }} m=1
{% endfor %}
.control
{% for vc in vc_list %}
let d{{ loop.index0 }} = vector({{ [runs, 2] | max }}) * 0
{% endfor %}
let k = 0
while k < {{ runs }}
  let s = {{ seed }} + k
  setseed $&s
  reset
{% for vc in vc_list %}
  alter Vvc dc={{ vc }}
  ac lin 1 1k 1k
  let ra = real(v(ina))
  let rb = real(v(inb))
  let d{{ loop.index0 }}[k] = 2 * (ra - rb) / (ra + rb)
  destroy all
{% endfor %}
  let k = k + 1
end
{% for vc in vc_list %}
echo RESULT d_{{ loop.index0 }} $&d{{ loop.index0 }}
{% endfor %}
.endc
.end

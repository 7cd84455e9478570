{% include "benches/_head.j2" %}
* f. Pair mismatch Monte Carlo: {{ runs }} draws of the kit's local mismatch ({{ "mm_ok=1 is the subckt default in the _mismatch section" }}),
*    seeds {{ seed }} .. {{ seed + runs - 1 }} (setseed + reset per draw, all draws in this one process).
*    Both cells untrimmed (code {{ mid_code }}). R of each cell: unit AC current at {{ f_req }} Hz; offset: op.
{% for p, on in trim_pins %}
Vt_{{ p }} {{ p }} 0 {{ 0 if on else supply }}
{% endfor %}
Ia 0 ina dc 0 ac 1
Ib 0 inb dc 0 ac 1
XDUT ina inb vc sg vdd vss {{ trim_nodes | join(" ") }} {{ subckt }}
.control
{% for v in vc %}
let ra_{{ loop.index0 }} = vector({{ runs }})
let rb_{{ loop.index0 }} = vector({{ runs }})
let oa_{{ loop.index0 }} = vector({{ runs }})
let ob_{{ loop.index0 }} = vector({{ runs }})
{% endfor %}
let k = 0
while k < {{ runs }}
  let s = {{ seed }} + k
  setseed $&s
  reset
{% for v in vc %}
  alter Vvc dc={{ v }}
  op
  let oa_{{ loop.index0 }}[k] = v(ina) - v(sg)
  let ob_{{ loop.index0 }}[k] = v(inb) - v(sg)
  ac lin 1 {{ f_req }} {{ f_req }}
  let ra_{{ loop.index0 }}[k] = real(v(ina))
  let rb_{{ loop.index0 }}[k] = real(v(inb))
{% endfor %}
  let k = k + 1
end
{% for v in vc %}
echo RESULT ra_{{ loop.index0 }} $&ra_{{ loop.index0 }}
echo RESULT rb_{{ loop.index0 }} $&rb_{{ loop.index0 }}
echo RESULT oa_{{ loop.index0 }} $&oa_{{ loop.index0 }}
echo RESULT ob_{{ loop.index0 }} $&ob_{{ loop.index0 }}
{% endfor %}
echo RESULT done 1
.endc
.end

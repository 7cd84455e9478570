# CACE datasheet of {{ cell }} written by trio-ohm {{ version }}; limits are docs/spec.md's (src/trio_ohm/spec.yaml).
# Tuning ratio, pair mismatch and Monte Carlo offsets are computed by `trio-ohm verify`; CACE re-measures the
# rows below on its own testbenches (templates/*.sch) so the cell can be re-characterized in CACE.
name: {{ cell }}
description: {{ description | tojson }}
PDK: ihp-sg13g2
cace_format: 5.2

authorship:
  designer: trio-ohm
  company: trio-ohm
  creation_date: {{ date }}
  license: Apache 2.0

paths:
  root: ..
  schematic: xschem
  layout: gds
  netlist: netlist
  documentation: doc

pins:
{% for p in pins %}
  {{ p.name }}:
    description: {{ p.description | tojson }}
    type: {{ p.type }}
    direction: inout
{% if p.vmin is not none %}
    Vmin: {{ p.vmin }}
    Vmax: {{ p.vmax }}
{% endif %}
{% endfor %}

default_conditions:
  vdd:
    display: Vdd
    description: Supply voltage
    unit: V
    typical: {{ supply }}
  vsg:
    display: Vsg
    description: Signal ground (mid-rail)
    unit: V
    typical: {{ v_sg }}
  vc:
    display: Vc
    description: Control voltage
    unit: V
    minimum: {{ "%.4f" | format(vc_min) }}
    maximum: {{ "%.4f" | format(vc_max) }}
  code:
    display: Trim code
    description: Trim DAC code (pins tn<i> active low)
    unit: ''
    typical: {{ mid_code }}
  corner:
    display: Corner
    description: Process corner
    typical: mos_tt
  temperature:
    display: Temperature
    description: Ambient temperature
    unit: °C
    typical: 27

parameters:
  r_eq:
    display: Equivalent resistance
    description: Small-signal resistance at zero current against V_C (eq. 7)
    unit: Ω
    spec:
      r_eq:
        display: R_eq
        unit: Ω
        minimum:
          value: any
        maximum:
          value: any
    tool:
      ngspice:
        template: r_eq.sch
        format: ascii
        suffix: .data
        variables: [r_eq]
    conditions:
      vc:
        minimum: {{ "%.4f" | format(vc_min) }}
        maximum: {{ "%.4f" | format(vc_max) }}
        step: linear
        stepsize: {{ "%.4f" | format((vc_max - vc_min) / 4) }}
      corner:
        enumerate: [mos_tt, mos_ff, mos_ss, mos_fs, mos_sf]
      temperature:
        enumerate: {{ temps }}
    plot:
      r_eq_vs_vc:
        type: xyplot
        xaxis: vc
        yaxis: r_eq
  i_q:
    display: Quiescent current
    description: Supply current at zero terminal current
    unit: A
    spec:
      i_q:
        display: I_q
        unit: A
        maximum:
          value: {{ "%.6e" | format(rows.i_q.max) }}
    tool:
      ngspice:
        template: i_q.sch
        format: ascii
        suffix: .data
        variables: [i_q]
    conditions:
      corner:
        enumerate: [mos_tt, mos_ff, mos_ss, mos_fs, mos_sf]
      temperature:
        enumerate: {{ temps }}
  pole:
    display: Pole at R_max
    description: -3 dB frequency of the terminal impedance at V_C minimum (eq. 2)
    unit: Hz
    spec:
      f_c:
        display: f_C
        unit: Hz
        minimum:
          value: {{ "%.6e" | format(rows.pole_at_rmax.min) }}
    tool:
      ngspice:
        template: pole.sch
        format: ascii
        suffix: .data
        variables: [f_c]
    conditions:
      vc:
        typical: {{ "%.4f" | format(vc_min) }}
  thd:
    display: THD
    description: THD of the terminal voltage for a {{ vpk * 1e3 | round | int }} mV-peak, {{ (freq / 1e6) | round(3) }} MHz current drive
    unit: '%'
    spec:
      thd:
        display: THD
        unit: '%'
        maximum:
          value: {{ "%.6e" | format(rows.thd.max) }}
    tool:
      ngspice:
        template: thd.sch
        format: ascii
        suffix: .data
        variables: [thd]
    conditions:
      vc:
        enumerate: [{{ "%.4f" | format(vc_min) }}, {{ "%.4f" | format(vc_max) }}]
  offset:
    display: Zero-current offset
    description: Terminal voltage minus signal ground with no current, at the trim code
    unit: V
    spec:
      offset:
        display: Offset
        unit: V
        minimum:
          value: {{ "%.6e" | format(-rows.offset_trimmed.max) }}
        maximum:
          value: {{ "%.6e" | format(rows.offset_trimmed.max) }}
    tool:
      ngspice:
        template: offset.sch
        format: ascii
        suffix: .data
        variables: [offset]
  area:
    display: Area
    description: Cell area
    unit: µm²
    spec:
      area:
        display: Area
        unit: µm²
        maximum:
          value: {{ "%.6e" | format(rows.area.max) }}
    tool: magic_area
  drc:
    display: DRC
    description: KLayout DRC of the kit, full deck
    spec:
      drc_errors:
        maximum:
          value: 0
    tool: klayout_drc
  lvs:
    display: LVS
    description: Layout against schematic
    spec:
      lvs_errors:
        maximum:
          value: 0
    tool: netgen_lvs

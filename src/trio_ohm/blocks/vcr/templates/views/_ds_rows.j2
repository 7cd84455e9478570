{% macro fmtv(v, unit) -%}
{%- if v is none -%}-{%- elif unit == "A" -%}{{ "%.2f uA" | format(v * 1e6) }}{%- elif unit == "V" -%}{{ "%.2f mV" | format(v * 1e3) }}{%- elif unit == "Hz" -%}{{ "%.1f MHz" | format(v / 1e6) }}{%- elif unit == "V/rtHz" -%}{{ "%.1f nV/rtHz" | format(v * 1e9) }}{%- elif unit == "um^2" -%}{{ "%.0f um^2" | format(v) }}{%- elif unit == "%" -%}{{ "%.3f %%" | format(v) }}{%- else -%}{{ "%.3f" | format(v) }}{%- endif -%}
{%- endmacro %}
{% macro limit(r) -%}
{%- if r.min_limit is not none -%}>= {{ fmtv(r.min_limit, r.unit) }}{%- else -%}<= {{ fmtv(r.max_limit, r.unit) }}{%- endif -%}
{%- endmacro %}

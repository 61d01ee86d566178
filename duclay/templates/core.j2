{%- macro mos(name, drain, gate, source, body, device, multiplier=1) -%}
{{ name }} {{ drain }} {{ gate }} {{ source }} {{ body }} {{ device.model }} w={{ "%g" | format(device.width) }}u l={{ "%g" | format(device.length) }}u ng={{ device.fingers }}{% if multiplier > 1 %} m={{ multiplier }}{% endif %}
{%- endmacro -%}
{%- macro core(s, dummies=()) -%}
* clocked tail, two halves
{% for half in ("a", "b") -%}
{{ mos("XM0" ~ half, "TAIL", "CLK", "VSS", "VSS", s.tail) }}
{% endfor %}
* input pair
{{ mos("XM1", "INTP", "INP", "TAIL", "VSS", s.pair) }}
{{ mos("XM2", "INTQ", "INN", "TAIL", "VSS", s.pair) }}

* regeneration
{{ mos("XM3", "OUTN", "OUTP", "INTP", "VSS", s.latch_n) }}
{{ mos("XM4", "OUTP", "OUTN", "INTQ", "VSS", s.latch_n) }}
{{ mos("XM5", "OUTN", "OUTP", "VDD", "VDD", s.latch_p) }}
{{ mos("XM6", "OUTP", "OUTN", "VDD", "VDD", s.latch_p) }}

* precharge
{{ mos("XM7", "OUTN", "CLK", "VDD", "VDD", s.precharge_out) }}
{{ mos("XM8", "OUTP", "CLK", "VDD", "VDD", s.precharge_out) }}
{{ mos("XM9", "INTP", "CLK", "VDD", "VDD", s.precharge_int) }}
{{ mos("XM10", "INTQ", "CLK", "VDD", "VDD", s.precharge_int) }}
{%- if dummies %}

* dummy fingers of the layout rows, gates on the off rail
{% for d in dummies -%}
{{ mos("XMD" ~ loop.index0, d.drain, d.gate, d.source, d.body, d) }}
{% endfor -%}
{%- endif %}
{%- endmacro -%}

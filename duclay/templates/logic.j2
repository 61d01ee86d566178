{%- from "core.j2" import mos -%}
{%- macro inverter(name, input, output, n, p, multiplier=1) -%}
{{ mos("XI" ~ name ~ "n", output, input, "VSS", "VSS", n, multiplier) }}
{{ mos("XI" ~ name ~ "p", output, input, "VDD", "VDD", p, multiplier) }}
{%- endmacro -%}
{%- macro drivers(s, bits) -%}
* plate drivers, each on the side of its array and driven from its TRIM input there.
* Each is scaled with its group, because the channel charge of the on units flows
* through the driver every cycle and a weak driver lets the plate bounce. The plate
* that follows its input (PLQ0 to PLQ3, PLP4) takes a buffer, whose first stage is one
* finger of the bit's finger width.
{% for bit in range(bits) -%}
{% set follows, inverts = ("PLP" ~ bit, "PLQ" ~ bit) if bit == bits - 1 else ("PLQ" ~ bit, "PLP" ~ bit) -%}
{{ inverter("D" ~ inverts, "TRIM" ~ bit, inverts, s.driver_n, s.driver_p, 2 ** bit) }}
{{ inverter("D" ~ follows ~ "a", "TRIM" ~ bit, "NTRIM" ~ bit, s.driver_first("nmos", bit), s.driver_first("pmos", bit)) }}
{{ inverter("D" ~ follows ~ "b", "NTRIM" ~ bit, follows, s.driver_n, s.driver_p, 2 ** bit) }}
{% endfor -%}
{{ inverter("DPLPH", "TRIMH", "PLPH", s.driver_n, s.driver_p) }}
{{ inverter("DPLPQ", "TRIMQ", "PLPQ", s.driver_n, s.driver_p) }}
{%- endmacro -%}
{%- macro latch(s) -%}
* SR latch. OUTN and OUTP each drive only their isolating inverter, and the two are in
* the same state while the core evaluates, so the latch loads both outputs alike
* whatever it holds. SET (RESET) pulls QB (Q) down directly and Q (QB) up through the
* second inverter, and the long-gated holding pair keeps the state while CLK is low.
{{ inverter("S", "OUTN", "SET", s.isolate_n, s.isolate_p) }}
{{ inverter("R", "OUTP", "RESET", s.isolate_n, s.isolate_p) }}
{{ inverter("SB", "SET", "SETB", s.second_n, s.second_p) }}
{{ inverter("RB", "RESET", "RESETB", s.second_n, s.second_p) }}
{{ mos("XOQp", "Q", "SETB", "VDD", "VDD", s.pull_up) }}
{{ mos("XOQn", "Q", "RESET", "VSS", "VSS", s.pull_down) }}
{{ mos("XOQBp", "QB", "RESETB", "VDD", "VDD", s.pull_up) }}
{{ mos("XOQBn", "QB", "SET", "VSS", "VSS", s.pull_down) }}
{{ inverter("HQ", "QB", "Q", s.hold_n, s.hold_p) }}
{{ inverter("HQB", "Q", "QB", s.hold_n, s.hold_p) }}
{%- endmacro -%}

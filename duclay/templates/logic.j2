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
* SR latch behind input inverters. The inverters give OUTP and OUTN the same load
* whatever the latch holds; a NAND latch on OUTP and OUTN loads them by its state
* and gave the trip point several millivolts of hysteresis.
{{ inverter("S", "OUTN", "SET", s.isolate_n, s.isolate_p) }}
{{ inverter("R", "OUTP", "RESET", s.isolate_n, s.isolate_p) }}
{{ mos("XL1a", "LQB", "SET", "VSS", "VSS", s.nor_n) }}
{{ mos("XL1b", "LQB", "LQ", "VSS", "VSS", s.nor_n) }}
{{ mos("XL1c", "L1", "SET", "VDD", "VDD", s.nor_p) }}
{{ mos("XL1d", "LQB", "LQ", "L1", "VDD", s.nor_p) }}
{{ mos("XL2a", "LQ", "RESET", "VSS", "VSS", s.nor_n) }}
{{ mos("XL2b", "LQ", "LQB", "VSS", "VSS", s.nor_n) }}
{{ mos("XL2c", "L2", "RESET", "VDD", "VDD", s.nor_p) }}
{{ mos("XL2d", "LQ", "LQB", "L2", "VDD", s.nor_p) }}
{{ inverter("BQ", "LQB", "Q", s.buffer_n, s.buffer_p) }}
{{ inverter("BQB", "LQ", "QB", s.buffer_n, s.buffer_p) }}
{%- endmacro -%}

Sizing study: untrimmed trip point with TRIMH and TRIMQ set by th and tq (0 or 1)
.include ../strongarm_bench.inc
.control
set codes = ( 0 )
set repeats = ( )
set delays = 0
.endc
.include ../trip_search.inc
.end

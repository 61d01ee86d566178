Trim closure: trim bench with the search seeded from an expected step
.include ../strongarm_bench.inc
.param guess=5m
Vguess guess 0 {guess}
.control
set codes = ( 0 15 -16 )
set repeats = ( 0 )
set delays = 0
.endc
.include trip_search_seeded.inc
.end

Offset of the StrongARM block: untrimmed trip point by bisection
* Trip point INP - INN at TRIM = 0 and TRIMH = 0. Positive means INP must sit
* above INN for Q to go high. benches/trip.py reads the search from run.log.
.include strongarm_bench.inc
.control
set codes = ( 0 )
set repeats = ( )
set delays = 0
.endc
.include trip_search.inc
.end

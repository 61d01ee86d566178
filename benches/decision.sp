Decision time of the StrongARM block at 1 mV overdrive
* CLK rising to Q or QB rising, 1 mV beyond the trip point in both directions, at
* TRIM = 0, +15 and -16. benches/trip.py reads the searches and delays from run.log.
.include strongarm_bench.inc
.control
set codes = ( 0 15 -16 )
set repeats = ( )
set delays = 1
.endc
.include trip_search.inc
.end

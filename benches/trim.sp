Trim range of the StrongARM block: trip points at three TRIM codes
* Untrimmed, TRIM = +15 and TRIM = -16, with TRIMH = 0, and the excursion of
* every plate line. benches/trip.py reads the searches from run.log.
.include strongarm_bench.inc
.control
set codes = ( 0 15 -16 )
set repeats = ( 0 )
set delays = 0
.endc
.include trip_search.inc
.end

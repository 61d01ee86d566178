Decision time study: trip points and the decision 1 mV beyond each
* corner.inc (corner, vtn, latch nodes, codes) and cells.spice are written by
* benches/study/decision_time.py into the run folder.
.include corner.inc
.include cells.spice
.include decision_time_bench.inc
.include decision_time_search.inc
.end

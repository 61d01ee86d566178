Decision time study: delay against overdrive and the smallest input that resolves
* corner.inc (corner and the search bracket at TRIM = 0) and cells.spice are written
* by benches/study/decision_time.py into the run folder.
.include corner.inc
.include cells.spice
.include decision_time_bench.inc
.include decision_time_resolve.inc
.end

Latch study: the lost-decision bench at inputs below those of its row
* The same runs as benches/lost.sp with four periods each at 3, 2.5, 2 and 1.5 mV about
* the trip point, to find the smallest input whose decision still reaches Q.
.param step1=3m step2=2.5m step3=2m step4=1.5m
.include ../lost_bench.inc
.end

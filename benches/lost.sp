Decisions that reach Q: the input alternating in sign about the trip point
* TRIM = 0. The untrimmed trip point is searched as the offset bench searches it. Then
* the input alternates in sign every period about it, four periods each at 30, 10, 5
* and 3 mV after a conditioning decision of -30 mV, and Q and QB are read just before
* each next rising edge of CLK. OUTP - OUTN is read 1.2 ns after each rising edge, as the
* trip search reads it, to tell what the core decided. That runs four times: CLK from
* the bench source and from the energy bench's CMOS driver, with INP and INN from ideal
* sources and behind 5 kOhm each. benches/lost.py reads run.log.
.param step1=30m step2=10m step3=5m step4=3m
.include lost_bench.inc
.end

Energy anatomy of the StrongARM block at 400 MHz
* benches/energy.sp with the energy of every sense source that benches/study/anatomy.py
* puts in the block's supply branches. The bench's own measures are kept unchanged,
* so benches/energy.py reads this log as well.
Vinp inp 0 pulse({vcm + 5m} {vcm - 5m} 2.5n 30p 30p 2.47n 5n)
Vinn inn 0 pulse({vcm - 5m} {vcm + 5m} 2.5n 30p 30p 2.47n 5n)
.include ../strongarm_dut.inc

* clock driver and its unloaded twin
Vphase phase 0 pulse({vdd} 0 1.25n 30p 30p 1.22n 2.5n)
Vdrive drive 0 {vdd}
Vidle idle 0 {vdd}
XDn clk phase 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
XDp clk phase drive drive sg13_lv_pmos w=4u l=0.13u ng=4
XIn spare phase 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
XIp spare phase idle idle sg13_lv_pmos w=4u l=0.13u ng=4

.control
tran 10p 43.75n
let supply_w = -v(vdd) * i(vdd)
let drive_w = -v(drive) * i(vdrive)
let idle_w = -v(idle) * i(vidle)
meas tran supply_j integ supply_w from = 2.5n to = 42.5n
meas tran drive_j integ drive_w from = 2.5n to = 42.5n
meas tran idle_j integ idle_w from = 2.5n to = 42.5n

* CLK edges, 10 % to 90 %
let low_level = 0.1 * v(vdd)[0]
let high_level = 0.9 * v(vdd)[0]
meas tran clk_rise trig v(clk) val = $&low_level rise = 2 targ v(clk) val = $&high_level rise = 2
meas tran clk_fall trig v(clk) val = $&high_level fall = 2 targ v(clk) val = $&low_level fall = 2

* supply branches
foreach branch intp intq outn outp regeneration twins dummies plates isolating second outputs
  let branch_w = v(vdd) * i(v.xdut.vsense_$branch)
  meas tran branch_$branch integ branch_w from = 2.5n to = 42.5n
end

* Charge that reaches TAIL through the input pair, and INTP and INTQ through M3 and M4,
* while CLK is low. It comes from VDD through the precharge devices, so it is priced at VDD.
let reset = v(clk) lt (0.5 * v(vdd)[0])
foreach path tail m3 m4
  let path_w = v(vdd) * i(v.xdut.vsense_$path) * reset
  meas tran reset_$path integ path_w from = 2.5n to = 42.5n
end

* INTP, INTQ and TAIL at the end of each reset and each evaluation, and each output
* at its lowest and at the end of each evaluation
foreach period 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let high_time = 1.2n + $period * 2.5n
  let low_time = 2.4n + $period * 2.5n
  let start_time = 1.25n + $period * 2.5n
  let end_time = 2.5n + $period * 2.5n
  meas tran intp_high find v(xdut.intp) at = $&high_time
  meas tran intq_high find v(xdut.intq) at = $&high_time
  meas tran intp_low find v(xdut.intp) at = $&low_time
  meas tran intq_low find v(xdut.intq) at = $&low_time
  meas tran tail_high find v(xdut.tail) at = $&high_time
  meas tran tail_low find v(xdut.tail) at = $&low_time
  meas tran outp_least min v(xdut.outp) from = $&start_time to = $&end_time
  meas tran outn_least min v(xdut.outn) from = $&start_time to = $&end_time
  meas tran outp_end find v(xdut.outp) at = $&low_time
  meas tran outn_end find v(xdut.outn) at = $&low_time
  echo "node_read $period $&intp_high $&intp_low $&intq_high $&intq_low $&tail_high $&tail_low $&outp_least $&outn_least $&outp_end $&outn_end"
end

* Q as the latch holds it just before the next rising edge
let decisions = 16
echo "decisions $&decisions"
foreach period 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let read_time = 3.7n + $period * 2.5n
  meas tran q_level find v(q) at = $&read_time
  echo "q_read $period $&q_level"
end
.endc
.end

Energy per decision of the StrongARM block at 400 MHz
* One conditioning decision, then 16 decisions with INP - INN alternating between
* -10 mV and +10 mV. CLK comes from a CMOS inverter on its own supply, as the delay
* line of the sampler drives it. A twin inverter takes the same input with nothing
* on its output, so its draw is what the driver costs unloaded, which is the clock
* tree's and not the block's. benches/energy.py charges the block with VDD's energy
* plus the driver's, less the twin's.
Vinp inp 0 pulse({vcm + 5m} {vcm - 5m} 2.5n 30p 30p 2.47n 5n)
Vinn inn 0 pulse({vcm - 5m} {vcm + 5m} 2.5n 30p 30p 2.47n 5n)
.include strongarm_dut.inc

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

* Q as the latch holds it just before the next rising edge, after the
* conditioning decision and after each measured one
let decisions = 16
echo "decisions $&decisions"
foreach period 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let read_time = 3.7n + $period * 2.5n
  meas tran q_level find v(q) at = $&read_time
  echo "q_read $period $&q_level"
end
.endc
.end

Decision time study: energy per decision at 400 MHz, ideal clock
* Copy of benches/energy.sp. One conditioning decision, then 16 decisions with
* INP - INN alternating between -10 mV and +10 mV; the energy drawn from VDD and
* from the ideal clock source over the 16 periods is divided by 16.
Vinp inp 0 pulse({vcm + 5m} {vcm - 5m} 2.5n 30p 30p 2.47n 5n)
Vinn inn 0 pulse({vcm - 5m} {vcm + 5m} 2.5n 30p 30p 2.47n 5n)
.include corner.inc
.include cells.spice
.include decision_time_dut.inc
.control
tran 10p 42.6n
let drawn = -v(vdd) * i(vdd) - v(clk) * i(vclk)
meas tran energy_j integ drawn from = 2.5n to = 42.5n
meas tran q_first find v(q) at = 2.4n
meas tran q_second find v(q) at = 4.9n
meas tran q_last find v(q) at = 42.4n
let energy_fj = energy_j / 16 * 1e15
echo "energy $&energy_fj $&q_first $&q_second $&q_last"
.endc
.end

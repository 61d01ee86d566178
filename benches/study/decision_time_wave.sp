Decision time study: node voltages of one decision every 40 ps after the clock edge
* Q and QB before the edge, the highest QB and RESET during evaluation.
* corner.inc (corner, the input vid and the conditioning vcond) and cells.spice are
* written by benches/study/decision_time.py into the run folder.
.include corner.inc
.include cells.spice
.include decision_time_bench.inc
.control
alterparam vcond = $vcond
alterparam vid = $vid
reset
tran 5p 5n
meas tran q_low find v(q) at = 3.7n
meas tran qb_low find v(qb) at = 3.7n
meas tran qb_peak max v(qb) from = 3.7n to = 5n
meas tran reset_peak max v(xdut.reset) from = 3.7n to = 5n
echo "outputs $&q_low $&qb_low $&qb_peak $&reset_peak"
let moment = 3.765n
repeat 26
  meas tran intp find v(xdut.intp) at = $&moment
  meas tran intq find v(xdut.intq) at = $&moment
  meas tran outp find v(xdut.outp) at = $&moment
  meas tran outn find v(xdut.outn) at = $&moment
  meas tran inverter find v(xdut.set) at = $&moment
  let after = (moment - 3.765n) * 1e12
  echo "wave $&after $&intp $&intq $&outp $&outn $&inverter"
  let moment = moment + 40p
end
.endc
.end

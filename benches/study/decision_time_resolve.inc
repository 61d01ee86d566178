* The deck sets low and high, the bracket of the untrimmed trip point from the search.
* The output counts as resolved when it is within a tenth of the supply of its rail
* at the falling clock edge (CLK at half supply), the end of the evaluation half period.
.control

* trip point narrowed by the sign of OUTP - OUTN, Q low before each trial
repeat 8
  let middle_vid = ($low + $high) / 2
  set trial = $&middle_vid
  let bound = $low - 10m
  alterparam vcond = $&bound
  alterparam vid = $trial
  destroy all
  reset
  tran 5p 4.98n
  let difference = v(xdut.outp) - v(xdut.outn)
  meas tran split find difference at = 4.95n
  if split gt 0
    set high = $trial
  else
    set low = $trial
  end
end
let supply = v(vdd)[0]
let bound = supply / 2
set half = $&bound
let bound = 0.9 * supply
set rail = $&bound
echo "trip $low $high"
let trip_point = ($low + $high) / 2
set trip = $&trip_point

foreach sense 1 -1
  if $sense = 1
    set output = q
  else
    set output = qb
  end
  let bound = $trip - $sense * 10m
  alterparam vcond = $&bound

  * delay against overdrive, to half supply and to the rail
  foreach overdrive 1m 0.3m 0.1m
    let bound = $trip + $sense * $overdrive
    alterparam vid = $&bound
    destroy all
    reset
    tran 5p 6.2n
    let t_q = 0
    let t_rail = 0
    meas tran t_clock when v(clk) = $half rise = 2
    meas tran t_q when v($output) = $half rise = 1 td = 3.7n
    meas tran t_rail when v($output) = $rail rise = 1 td = 3.7n
    echo "overdrive $sense $overdrive $&t_q $&t_rail $&t_clock"
  end

  * smallest overdrive that brings the output to its rail by the falling clock edge
  set small = 0
  set large = 2m
  repeat 12
    let middle_overdrive = ($small + $large) / 2
    set trial = $&middle_overdrive
    let bound = $trip + $sense * $trial
    alterparam vid = $&bound
    destroy all
    reset
    tran 5p 5.1n
    meas tran t_edge when v(clk) = $half fall = 2
    meas tran level find v($output) at = t_edge
    if level gt $rail
      set large = $trial
    else
      set small = $trial
    end
    echo "resolve $sense $trial $&level"
  end
  echo "smallest $sense $small $large"
end
.endc

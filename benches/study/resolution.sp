Sizing study: smallest overdrive that brings Q to a rail 1.2 ns after the clock edge
* Untrimmed, for Q high and Q low; benches/study/resolution.py reads run.log.
.include ../strongarm_bench.inc
.control
set codes = ( 0 )
set repeats = ( )
set delays = 0
.endc
.include ../trip_search.inc
.control

* The search's trials run with 50 ps steps, which can move the trip point by a few
* hundredths of a millivolt, about the size of what we look for. So the bracket is
* opened to 0.25 mV either side and narrowed again with the steps of the trials below.
let middle_vid = ($low + $high) / 2
let bound = middle_vid - 0.25m
set low = $&bound
let bound = middle_vid + 0.25m
set high = $&bound
let bound = middle_vid - 10m
alterparam vcond = $&bound
foreach trial $low $high
  alterparam vid = $trial
  destroy all
  reset
  tran 10p 4.98n 0 10p
  let outputs = v(xdut.outp) - v(xdut.outn)
  meas tran split find outputs at = 4.95n
  echo "edge $trial $&split"
end
repeat 12
  let middle_vid = ($low + $high) / 2
  set trial = $&middle_vid
  alterparam vid = $trial
  destroy all
  reset
  tran 10p 4.98n 0 10p
  let outputs = v(xdut.outp) - v(xdut.outn)
  meas tran split find outputs at = 4.95n
  if split gt 0
    set high = $trial
  else
    set low = $trial
  end
  echo "narrow $trial $&split"
end
echo "narrowed $low $high"
let trip_point = ($low + $high) / 2
set trip = $&trip_point

* each polarity after a 10 mV decision the other way, bisected in equal
* ratios between 0.1 uV and 10 mV
foreach sense 1 -1
  let bound = $trip - $sense * 10m
  alterparam vcond = $&bound
  set small = 1e-7
  set large = 1e-2
  foreach trial $small $large
    let bound = $trip + $sense * $trial
    alterparam vid = $&bound
    destroy all
    reset
    tran 10p 4.98n 0 10p
    let outputs = v(xdut.outp) - v(xdut.outn)
    let supply = v(vdd)[0]
    meas tran q_start find v(q) at = 3.7n
    meas tran q_read find v(q) at = 4.95n
    meas tran split find outputs at = 4.95n
    echo "resolve $sense $trial $&q_start $&q_read $&split $&supply"
  end
  repeat 10
    let middle_overdrive = sqrt($small * $large)
    set trial = $&middle_overdrive
    let bound = $trip + $sense * $trial
    alterparam vid = $&bound
    destroy all
    reset
    tran 10p 4.98n 0 10p
    let outputs = v(xdut.outp) - v(xdut.outn)
    let supply = v(vdd)[0]
    meas tran q_start find v(q) at = 3.7n
    meas tran q_read find v(q) at = 4.95n
    meas tran split find outputs at = 4.95n
    echo "resolve $sense $trial $&q_start $&q_read $&split $&supply"
    let reached = 0
    if $sense = 1
      if q_read gt 0.9 * supply
        let reached = 1
      end
    else
      if q_read lt 0.1 * supply
        let reached = 1
      end
    end
    if reached
      set large = $trial
    else
      set small = $trial
    end
  end
  echo "smallest $sense $small $large"
end
.endc
.end

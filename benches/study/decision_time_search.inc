* Decision time study copy of benches/trip_search.inc. The deck sets codes, repeats,
* vtn (the M3/M4 threshold with the source lifted) and the latch nodes before this block.
* A trial is decided by the sign of OUTP - OUTN at the read, so an unfinished decision
* near the trip point still counts. The trials take the 5 ps steps of the delay runs,
* because at ff_hot with TRIM = -16 a 50 ps step limit put the trip point 1 mV off and
* the decision 1 mV below it went the wrong way. Each delay run goes on past the falling
* clock edge, so that a late decision is measured too, and times every stage.
.control
set window = 24m
set probe = 4m
foreach side 0 1
  if $side = 0
    set current = ( $codes )
  else
    set current = ( $repeats )
  end
  foreach code $current

    * trim pins from the two's complement code
    let bits = $code + 32 * ($code lt 0)
    let bit4 = floor(bits / 16)
    let bit3 = floor((bits % 16) / 8)
    let bit2 = floor((bits % 8) / 4)
    let bit1 = floor((bits % 4) / 2)
    let bit0 = bits % 2
    alterparam t4 = $&bit4
    alterparam t3 = $&bit3
    alterparam t2 = $&bit2
    alterparam t1 = $&bit1
    alterparam t0 = $&bit0

    * first estimate from the integration imbalance, refined once
    set base = 0
    foreach pass 1 2
      destroy all
      alterparam vcond = $base
      let shifted = $base + $probe
      alterparam vid = $&shifted
      reset
      tran 10p 4.98n 0 50p
      let supply = v(vdd)[0]
      let level = supply - 0.3
      let middle = (v(xdut.intp) + v(xdut.intq)) / 2
      let imbalance = v(xdut.intp) - v(xdut.intq)
      meas tran t_first when middle = $&level fall = 1
      meas tran t_second when middle = $&level fall = 2
      meas tran dv_first find imbalance at = t_first
      meas tran dv_second find imbalance at = t_second
      let estimate = $base - dv_first / (dv_second - dv_first) * $probe
      if $pass = 1
        if abs(estimate) gt 150m
          let estimate = 0
        end
        set first = $&estimate
      end
      set base = $&estimate
    end
    let change = abs(estimate - $first)
    if change gt $window
      let estimate = $first
    end
    let bound = estimate - $window
    set low = $&bound
    let bound = estimate + $window
    set high = $&bound
    let bound = estimate - $window - 10m
    if $side = 1
      let bound = estimate + $window + 10m
    end
    set condition = $&bound
    let bound = supply / 2
    set half = $&bound
    let bound = supply - $vtn
    set end_level = $&bound
    echo "estimate $code $side $&estimate $low $high"

    * bisection on the sign of OUTP - OUTN; the window moves while a round stays on one side
    alterparam vcond = $condition
    repeat 4
      set start_low = $low
      set start_high = $high
      echo "window $code $side $low $high"
      repeat 10
        let middle_vid = ($low + $high) / 2
        set trial = $&middle_vid
        destroy all
        alterparam vid = $trial
        reset
        tran 5p 4.98n
        meas tran q_read find v(q) at = 4.95n
        let difference = v(xdut.outp) - v(xdut.outn)
        meas tran split find difference at = 4.95n
        if split gt 0
          set high = $trial
          echo "trial $code $side $trial 1 $&q_read $&split"
        else
          set low = $trial
          echo "trial $code $side $trial 0 $&q_read $&split"
        end
      end
      let above = abs($high - $start_high) lt 1e-12
      let below = abs($low - $start_low) lt 1e-12
      if above
        set low = $start_high
        let bound = $start_high + 2 * $window
        set high = $&bound
      else
        if below
          set high = $start_low
          let bound = $start_low - 2 * $window
          set low = $&bound
        else
          break
        end
      end
      let bound = $low - 10m
      if $side = 1
        let bound = $high + 10m
      end
      set condition = $&bound
      alterparam vcond = $condition
    end
    echo "trip $code $side $low $high"

    * decision 1 mV either side of the trip point, after a decision 10 mV the other way
    set senses = ( 1 -1 )
    if $side = 1
      set senses = ( )
    end
    foreach sense $senses
      if $sense = 1
        set falling = outn
        set inverter = set
        set latch = $latch_up
        set output = q
        set loser = reset
      else
        set falling = outp
        set inverter = reset
        set latch = $latch_down
        set output = qb
        set loser = set
      end
      let trip_point = ($low + $high) / 2
      let bound = trip_point - $sense * 10m
      alterparam vcond = $&bound
      let bound = trip_point + $sense * 1m
      set input = $&bound
      alterparam vid = $input
      destroy all
      reset
      tran 5p 6.2n
      let common = (v(xdut.intp) + v(xdut.intq)) / 2
      echo "decision $code $side $sense $input"
      let t_q = 0
      meas tran t_clock when v(clk) = $half rise = 2
      meas tran t_integration when common = $end_level fall = 1 td = 3.7n
      meas tran t_output when v(xdut.$falling) = $half fall = 1 td = 3.7n
      meas tran t_inverter when v(xdut.$inverter) = $half rise = 1 td = 3.7n
      if $latch_stage = 1
        meas tran t_latch when v(xdut.$latch) = $half fall = 1 td = 3.7n
      end
      meas tran t_q when v($output) = $half rise = 1 td = 3.7n
      meas tran start find v($output) at = 3.7n
      meas tran loser_peak max v(xdut.$loser) from = 3.7n to = 5.0n
      echo "delay $code $side $sense $&t_q $&t_clock $&start $&loser_peak"
    end
    alterparam vcond = $condition
    destroy all
  end
end
.endc

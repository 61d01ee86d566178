* Trim closure copy of benches/trip_search.inc. The window is centred on a seed of
* guess * (TRIM + 1/2), with guess read from the node guess that the deck sets, in
* place of the estimate from the integration imbalance. Trials are decided by the
* sign of OUTP - OUTN, as in the product search.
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
    op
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

    * seed from the expected step. On some candidates the imbalance estimate of the
    * product bench misses the trip point at TRIM = -16 by more than the window, so
    * the search is seeded and the two decisions here only give the plates.
    let seed_value = v(guess) * ($code + 0.5)
    set seed = $&seed_value
    destroy all
    alterparam vcond = $seed
    let shifted = $seed + $probe
    alterparam vid = $&shifted
    reset
    tran 10p 4.98n
    let supply = v(vdd)[0]
    let estimate = $seed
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
    echo "estimate $code $side $&estimate $low $high"

    * plate lines at this code, over both decisions
    foreach plate plp0 plp1 plp2 plp3 plp4 plph plpq plq0 plq1 plq2 plq3 plq4
      let swing = vecmax(abs(v(xdut.$plate) - v(xdut.$plate)[0]))
      echo "plate $code $side $plate $&swing"
    end

    * bisection
    alterparam vcond = $condition
    repeat 10
      let middle_vid = ($low + $high) / 2
      set trial = $&middle_vid
      destroy all
      alterparam vid = $trial
      reset
      tran 10p 4.98n
      let outputs = v(xdut.outp) - v(xdut.outn)
      meas tran q_read find v(q) at = 4.95n
      meas tran split find outputs at = 4.95n
      if split gt 0
        set high = $trial
        echo "trial $code $side $trial 1 $&q_read $&split"
      else
        set low = $trial
        echo "trial $code $side $trial 0 $&q_read $&split"
      end
    end
    echo "trip $code $side $low $high"

    * decision time 1 mV either side of the trip point, each after a
    * conditioning decision 10 mV the other way
    if $delays = 1
      foreach sense 1 -1
        let trip_point = ($low + $high) / 2
        let bound = trip_point - $sense * 10m
        alterparam vcond = $&bound
        let bound = trip_point + $sense * 1m
        alterparam vid = $&bound
        destroy all
        reset
        tran 5p 4.98n
        meas tran t_clock when v(clk) = $half rise = 2
        if $sense = 1
          meas tran q_start find v(q) at = 3.7n
          meas tran t_out when v(q) = $half rise = 1 td = 3.7n
        else
          meas tran q_start find v(qb) at = 3.7n
          meas tran t_out when v(qb) = $half rise = 1 td = 3.7n
        end
        let delay = t_out - t_clock
        echo "delay $code $side $sense $&delay $&q_start"
      end
      alterparam vcond = $condition
    end
    destroy all
  end
end
.endc

* Trim study copy of benches/trip_search.inc, with window (half width) and steps set by the deck;
* trials are decided by the sign of OUTP - OUTN, as in the product search
.control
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

    * noiseless first estimate from the integration-phase imbalance, taken
    * at vid = 0 and refined once about the first result, because the units'
    * capacitance is not linear over the whole trim range
    set base = 0
    foreach pass 1 2
      destroy all
      alterparam vcond = $base
      let shifted = $base + $probe
      alterparam vid = $&shifted
      reset
      tran 10p 4.98n
      let supply = v(vdd)[0]
      let level = supply - 0.3
      let middle = (v(xdut.intp) + v(xdut.intq)) / 2
      let imbalance = v(xdut.intp) - v(xdut.intq)
      meas tran t_first when middle = $&level fall = 1
      meas tran t_second when middle = $&level fall = 2
      meas tran dv_first find imbalance at = t_first
      meas tran dv_second find imbalance at = t_second
      let estimate = $base - dv_first / (dv_second - dv_first) * $probe
      set base = $&estimate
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
    echo "estimate $code $side $&estimate $low $high"

    * plate lines at this code, over both decisions
    foreach plate plp0 plp1 plp2 plp3 plp4 plph plq0 plq1 plq2 plq3 plq4
      let swing = vecmax(abs(v(xdut.$plate) - v(xdut.$plate)[0]))
      echo "plate $code $side $plate $&swing"
    end

    * bisection
    alterparam vcond = $condition
    repeat $steps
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
    destroy all
  end
end
.endc

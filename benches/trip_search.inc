* Trip-point search shared by the offset and trim benches. The deck sets the lists
* codes (TRIM values) and repeats (codes searched once more from the other side)
* before this block. Each trial is two clock periods: a conditioning decision
* well outside the window, below it on side 0 so Q starts low and above it on
* side 1, then the trial decision, read a fixed time after its clock edge. The
* trial is decided by the sign of OUTP - OUTN (Q high follows OUTN falling), because
* at the slow corners Q may not have followed the outputs by then, and still shows
* the last decision. Q is read as well, so that such trials are counted.
* With delays set to 1 the decision time is measured at every trip point found.
* The estimate and trial runs give a 50 ps step limit, because a 10 ps tstep
* alone caps every step at 10 ps. On the extracted block at tt this moved one
* sample's trip point by 0.01 mV and halved its run time (doc/strongarm.rst,
* Benches). The decision-time runs keep their 5 ps steps.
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

    * noiseless first estimate from the integration-phase imbalance, taken
    * at vid = 0 and refined once about the first result, because the units'
    * capacitance is not linear over the whole trim range. Both imbalances of
    * a pass come from the second period of their own runs, because the first
    * period after the operating point differs from the later ones by more
    * than a 4 mV probe moves it at the ends of the trim range.
    set base = 0
    foreach pass 1 2
      foreach shift 0 1
        destroy all
        alterparam vcond = $base
        let shifted = $base + $shift * $probe
        alterparam vid = $&shifted
        reset
        tran 10p 4.98n 0 50p
        let supply = v(vdd)[0]
        let level = supply - 0.3
        let middle = (v(xdut.intp) + v(xdut.intq)) / 2
        let imbalance = v(xdut.intp) - v(xdut.intq)
        meas tran t_level when middle = $&level fall = 2
        meas tran dv_level find imbalance at = t_level
        if $shift = 0
          set dv_base = $&dv_level
        else
          set dv_probe = $&dv_level
        end
      end
      let estimate = $base - $dv_base / ($dv_probe - $dv_base) * $probe
      if $pass = 1
        if abs(estimate) gt 150m
          let estimate = 0
        end
        set first = $&estimate
      end
      set base = $&estimate
    end

    * Both passes divide by a small difference where the nodes respond weakly.
    * A first estimate beyond 150 mV is replaced by zero and a second one far
    * from the first is dropped, and the window moves below do the rest.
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
    echo "estimate $code $side $&estimate $low $high"

    * plate lines at this code, over both decisions
    foreach plate plp0 plp1 plp2 plp3 plp4 plph plpq plq0 plq1 plq2 plq3 plq4
      let swing = vecmax(abs(v(xdut.$plate) - v(xdut.$plate)[0]))
      echo "plate $code $side $plate $&swing"
    end

    * bisection; while every trial of a round falls on one side, the window
    * moves by its own width that way, at most three times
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
        tran 10p 4.98n 0 50p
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

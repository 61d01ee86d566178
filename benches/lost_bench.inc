* Lost-decision bench shared by benches/lost.sp and benches/study/follow.sp. The deck sets
* step1 to step4, the amplitudes of the four groups of periods after the -30 mV
* conditioning decision, before this.
.include strongarm_dut.inc

* inputs: the search's levels (vid, vcond as in benches/strongarm_bench.inc), the
* alternating pattern times swing on top, and the source resistance
.param vid=0 vcond=0 swing=0 rsource=1m
Vinp inp_level 0 pwl(0 {vcm + vcond / 2} 2.5n {vcm + vcond / 2} 2.53n {vcm + vid / 2})
Vinn inn_level 0 pwl(0 {vcm - vcond / 2} 2.5n {vcm - vcond / 2} 2.53n {vcm - vid / 2})
Vpatp inp_source inp_level pwl(0 {-swing * 15m}
+ 2.5n {-swing * 15m} 2.53n {swing * step1 / 2} 5n {swing * step1 / 2} 5.03n {-swing * step1 / 2}
+ 7.5n {-swing * step1 / 2} 7.53n {swing * step1 / 2} 10n {swing * step1 / 2} 10.03n {-swing * step1 / 2}
+ 12.5n {-swing * step1 / 2} 12.53n {swing * step2 / 2} 15n {swing * step2 / 2} 15.03n {-swing * step2 / 2}
+ 17.5n {-swing * step2 / 2} 17.53n {swing * step2 / 2} 20n {swing * step2 / 2} 20.03n {-swing * step2 / 2}
+ 22.5n {-swing * step2 / 2} 22.53n {swing * step3 / 2} 25n {swing * step3 / 2} 25.03n {-swing * step3 / 2}
+ 27.5n {-swing * step3 / 2} 27.53n {swing * step3 / 2} 30n {swing * step3 / 2} 30.03n {-swing * step3 / 2}
+ 32.5n {-swing * step3 / 2} 32.53n {swing * step4 / 2} 35n {swing * step4 / 2} 35.03n {-swing * step4 / 2}
+ 37.5n {-swing * step4 / 2} 37.53n {swing * step4 / 2} 40n {swing * step4 / 2} 40.03n {-swing * step4 / 2})
Epatn inn_source inn_level inp_source inp_level -1
Rinp inp_source inp {rsource}
Rinn inn_source inn {rsource}

* CLK from the bench source or from the energy bench's driver; the other one is cut off
.param rbench=1m rdriven=1t
Vclk clk_bench 0 pulse(0 {vdd} 1.25n 30p 30p 1.22n 2.5n)
Rbench clk_bench clk {rbench}
Vphase phase 0 pulse({vdd} 0 1.25n 30p 30p 1.22n 2.5n)
Vdrive drive 0 {vdd}
XDn clk_driven phase 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
XDp clk_driven phase drive drive sg13_lv_pmos w=4u l=0.13u ng=4
Rdriven clk_driven clk {rdriven}

.control
set codes = ( 0 )
set repeats = ( )
set delays = 0
.endc
.include trip_search.inc
.control
let trip_point = ($low + $high) / 2
set trip = $&trip_point
alterparam vcond = $trip
alterparam vid = $trip
alterparam swing = 1
foreach source 0 1
  if $source = 0
    alterparam rsource = 1m
  else
    alterparam rsource = 5000
  end
  foreach clock 0 1
    if $clock = 0
      alterparam rbench = 1m
      alterparam rdriven = 1e12
    else
      alterparam rbench = 1e12
      alterparam rdriven = 1m
    end
    destroy all
    reset
    tran 10p 43.72n 0 50p
    let outputs = v(xdut.outp) - v(xdut.outn)
    foreach period 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
      let split_time = 2.45n + $period * 2.5n
      meas tran split find outputs at = $&split_time
      let read_time = 3.7n + $period * 2.5n
      meas tran q_level find v(q) at = $&read_time
      meas tran qb_level find v(qb) at = $&read_time
      echo "read $source $clock $period $&split $&q_level $&qb_level"
    end
  end
end
.endc

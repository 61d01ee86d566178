Systematic input offset of the common-centroid pairs
* Each pair is biased by an ideal tail current into equal load resistors, and the
* differential input is swept to find where the drains balance. The DC sweep sees
* only wire resistance of the extraction, so an asymmetric strap shows up here.

.param itail_small=100u rload_small=4k
.param itail_large=200u rload_large=2k

Vdd vdd 0 {vdd}
Vss vss 0 0
Vcm cm 0 {vcm}
Vid id 0 0

* small pair
Ep1 gp1 cm id 0 0.5
En1 gn1 cm id 0 -0.5
Ra1 vdd da1 {rload_small}
Rb1 vdd db1 {rload_small}
It1 s1 vss {itail_small}
Xsmall da1 db1 gp1 gn1 s1 vss ccpair_w0p5f8
Bd1 d1 0 V=v(da1)-v(db1)

* large pair
Ep2 gp2 cm id 0 0.5
En2 gn2 cm id 0 -0.5
Ra2 vdd da2 {rload_large}
Rb2 vdd db2 {rload_large}
It2 s2 vss {itail_large}
Xlarge da2 db2 gp2 gn2 s2 vss ccpair_w2f8
Bd2 d2 0 V=v(da2)-v(db2)

.dc Vid -2m 2m 10u
.meas dc trip_small when v(d1)=0
.meas dc trip_large when v(d2)=0
.meas dc offset_small_mv param='abs(trip_small)*1000'
.meas dc offset_large_mv param='abs(trip_large)*1000'
.end

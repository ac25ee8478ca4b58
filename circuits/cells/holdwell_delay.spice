* -----------------------------------------------------------------------------
* holdwell_delay.spice    Non-overlap gap delay with complement output
* -----------------------------------------------------------------------------

* Two long-channel stages set the gap. The complement yb leads y by one
* short-channel inverter.

.subckt holdwell_delay a y yb vdd vss length=0.8u wn=1u wp=2u
xn1 slow1 a     vss vss sg13_hv_nmos w=0.6u l={length}   $ narrow and long, the delay grows
xp1 slow1 a     vdd vdd sg13_hv_pmos w=1.2u l={length}   $ about as length squared
xn2 slow2 slow1 vss vss sg13_hv_nmos w=0.6u l={length}
xp2 slow2 slow1 vdd vdd sg13_hv_pmos w=1.2u l={length}
xn3 yb    slow2 vss vss sg13_hv_nmos w={wn} l=0.45u      $ squares up the slow edge
xp3 yb    slow2 vdd vdd sg13_hv_pmos w={wp} l=0.4u
xn4 y     yb    vss vss sg13_hv_nmos w={wn} l=0.45u
xp4 y     yb    vdd vdd sg13_hv_pmos w={wp} l=0.4u
.ends holdwell_delay

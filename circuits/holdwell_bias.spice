* -----------------------------------------------------------------------------
* holdwell_bias.spice    Speed-switched reference for the follower mirrors
* -----------------------------------------------------------------------------
* speed high leaves one 5u unit on the diode, so the followers get 30 times
* the ibias current. speed low adds seven units through the PMOS switch, for
* 30/8 of it.

.subckt holdwell_bias ibias speed vdd vss

* ---- reference unit ------------------------------------------------------------
xref1 ibias ibias vdd vdd sg13_hv_pmos w=5u l=1u      $ one 5u unit, same length as the mirror

* ---- low-power units -------------------------------------------------------------
xlow1 slow ibias vdd vdd sg13_hv_pmos w=5u l=1u       $ 7 units more give the 8 to 1 step
xlow2 slow ibias vdd vdd sg13_hv_pmos w=5u l=1u
xlow3 slow ibias vdd vdd sg13_hv_pmos w=5u l=1u
xlow4 slow ibias vdd vdd sg13_hv_pmos w=5u l=1u
xlow5 slow ibias vdd vdd sg13_hv_pmos w=5u l=1u
xlow6 slow ibias vdd vdd sg13_hv_pmos w=5u l=1u
xlow7 slow ibias vdd vdd sg13_hv_pmos w=5u l=1u
xsw slow speed ibias vdd sg13_hv_pmos w=10u l=0.4u    $ on while speed is low; 10u for a small drop at 20 uA

.ends holdwell_bias

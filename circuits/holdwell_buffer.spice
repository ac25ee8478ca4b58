* -----------------------------------------------------------------------------
* holdwell_buffer.spice    PMOS source followers driving the SAR DAC
* -----------------------------------------------------------------------------
* Each follower sits in its own n-well with bulk tied to source, so there is
* no body effect on the gain. The current sources mirror the 5u reference
* unit in holdwell_bias, 30 to 1 at equal length.

.subckt holdwell_buffer gp gn outp outn eq eqb ibias vdd vss

* ---- followers -------------------------------------------------------------------
xfp1 vss gp outp outp sg13_hv_pmos w=10u l=0.4u       $ 16 x 10u: gm well above the source's, |Vgs| near 1.0 V
xfp2 vss gp outp outp sg13_hv_pmos w=10u l=0.4u
xfp3 vss gp outp outp sg13_hv_pmos w=10u l=0.4u
xfp4 vss gp outp outp sg13_hv_pmos w=10u l=0.4u
xfp5 vss gp outp outp sg13_hv_pmos w=10u l=0.4u
xfp6 vss gp outp outp sg13_hv_pmos w=10u l=0.4u
xfp7 vss gp outp outp sg13_hv_pmos w=10u l=0.4u
xfp8 vss gp outp outp sg13_hv_pmos w=10u l=0.4u
xfp9 vss gp outp outp sg13_hv_pmos w=10u l=0.4u
xfp10 vss gp outp outp sg13_hv_pmos w=10u l=0.4u
xfp11 vss gp outp outp sg13_hv_pmos w=10u l=0.4u
xfp12 vss gp outp outp sg13_hv_pmos w=10u l=0.4u
xfp13 vss gp outp outp sg13_hv_pmos w=10u l=0.4u
xfp14 vss gp outp outp sg13_hv_pmos w=10u l=0.4u
xfp15 vss gp outp outp sg13_hv_pmos w=10u l=0.4u
xfp16 vss gp outp outp sg13_hv_pmos w=10u l=0.4u
xfn1 vss gn outn outn sg13_hv_pmos w=10u l=0.4u
xfn2 vss gn outn outn sg13_hv_pmos w=10u l=0.4u
xfn3 vss gn outn outn sg13_hv_pmos w=10u l=0.4u
xfn4 vss gn outn outn sg13_hv_pmos w=10u l=0.4u
xfn5 vss gn outn outn sg13_hv_pmos w=10u l=0.4u
xfn6 vss gn outn outn sg13_hv_pmos w=10u l=0.4u
xfn7 vss gn outn outn sg13_hv_pmos w=10u l=0.4u
xfn8 vss gn outn outn sg13_hv_pmos w=10u l=0.4u
xfn9 vss gn outn outn sg13_hv_pmos w=10u l=0.4u
xfn10 vss gn outn outn sg13_hv_pmos w=10u l=0.4u
xfn11 vss gn outn outn sg13_hv_pmos w=10u l=0.4u
xfn12 vss gn outn outn sg13_hv_pmos w=10u l=0.4u
xfn13 vss gn outn outn sg13_hv_pmos w=10u l=0.4u
xfn14 vss gn outn outn sg13_hv_pmos w=10u l=0.4u
xfn15 vss gn outn outn sg13_hv_pmos w=10u l=0.4u
xfn16 vss gn outn outn sg13_hv_pmos w=10u l=0.4u

* ---- current sources -----------------------------------------------------------
* Long channel for output resistance. The width is a compromise: a wider
* source has more headroom at 3.0 V but adds its gm to the held noise.
xcsp1 outp ibias vdd vdd sg13_hv_pmos w=25u l=1u      $ 6 x 25u = 30 reference units
xcsp2 outp ibias vdd vdd sg13_hv_pmos w=25u l=1u
xcsp3 outp ibias vdd vdd sg13_hv_pmos w=25u l=1u
xcsp4 outp ibias vdd vdd sg13_hv_pmos w=25u l=1u
xcsp5 outp ibias vdd vdd sg13_hv_pmos w=25u l=1u
xcsp6 outp ibias vdd vdd sg13_hv_pmos w=25u l=1u
xcsn1 outn ibias vdd vdd sg13_hv_pmos w=25u l=1u
xcsn2 outn ibias vdd vdd sg13_hv_pmos w=25u l=1u
xcsn3 outn ibias vdd vdd sg13_hv_pmos w=25u l=1u
xcsn4 outn ibias vdd vdd sg13_hv_pmos w=25u l=1u
xcsn5 outn ibias vdd vdd sg13_hv_pmos w=25u l=1u
xcsn6 outn ibias vdd vdd sg13_hv_pmos w=25u l=1u

* ---- equalise -------------------------------------------------------------------
* While both muxes are off, eq shorts gp to gn and outp to outn, so the next
* path meets a buffer at zero differential whatever the last sample was. The
* outputs sit at 1.3 to 2.6 V, where an NMOS alone barely conducts, so they
* get a transmission gate.
xeqg gp eq gn vss sg13_hv_nmos w=4u l=0.45u           $ about 10 ps on the gate node by estimate, the outputs set the pace
xeqn1 outp eq outn vss sg13_hv_nmos w=5u l=0.45u      $ helps only at the low end of the output range
xeqn2 outp eq outn vss sg13_hv_nmos w=5u l=0.45u
xeqp1 outp eqb outn vdd sg13_hv_pmos w=10u l=0.4u     $ 2 x 10u: outputs within 1 mV 1.15 ns after both mux gates are low, 1.1 ns before the next closes, step bench at tt
xeqp2 outp eqb outn vdd sg13_hv_pmos w=10u l=0.4u

* ---- estimated wire loads -----------------------------------------------------
cwop outp vss 20f                                     $ output run to the pin
cwon outn vss 20f

.ends holdwell_buffer

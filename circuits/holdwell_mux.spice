* -----------------------------------------------------------------------------
* holdwell_mux.spice    Path multiplexer onto the shared hold buffer
* -----------------------------------------------------------------------------
* NMOS only: a PMOS half would conduct only above about 1.1 V here and add a
* one-sided turn-on charge. Break-before-make comes from the clock generator.

.subckt holdwell_mux topap topan topbp topbn mux_a mux_b gp gn vss

* ---- path A --------------------------------------------------------------------
xmap1 topap mux_a gp vss sg13_hv_nmos w=5u l=0.45u    $ 2 x 5u: Ron near 200 ohm at tt in series with the follower gate
xmap2 topap mux_a gp vss sg13_hv_nmos w=5u l=0.45u
xman1 topan mux_a gn vss sg13_hv_nmos w=5u l=0.45u
xman2 topan mux_a gn vss sg13_hv_nmos w=5u l=0.45u

* ---- path B --------------------------------------------------------------------
xmbp1 topbp mux_b gp vss sg13_hv_nmos w=5u l=0.45u
xmbp2 topbp mux_b gp vss sg13_hv_nmos w=5u l=0.45u
xmbn1 topbn mux_b gn vss sg13_hv_nmos w=5u l=0.45u
xmbn2 topbn mux_b gn vss sg13_hv_nmos w=5u l=0.45u

* ---- estimated wire loads -----------------------------------------------------
cwgp gp vss 15f                                       $ run from both paths to the follower gate
cwgn gn vss 15f

.ends holdwell_mux

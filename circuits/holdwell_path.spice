* -----------------------------------------------------------------------------
* holdwell_path.spice    One bottom-plate sampling path of the pair
* -----------------------------------------------------------------------------
* Switches wider than about 5 um are repeated instances, because the kit draws
* each instance's length on its own and separate draws average out between
* the two paths.

.subckt holdwell_path inp inn topp topn cut tg tgb aux auxb bot vdd vss

* ---- input transmission gates, positive side --------------------------------
* NMOS carries the signal at 0.8 V common mode, where the PMOS barely conducts
xtgnp1 inp tg topp vss sg13_hv_nmos w=8u l=0.45u      $ 6 x 8u: Ron bow 3.8 ohm at tt, 11.7 ohm at ss_hot
xtgnp2 inp tg topp vss sg13_hv_nmos w=8u l=0.45u
xtgnp3 inp tg topp vss sg13_hv_nmos w=8u l=0.45u
xtgnp4 inp tg topp vss sg13_hv_nmos w=8u l=0.45u
xtgnp5 inp tg topp vss sg13_hv_nmos w=8u l=0.45u
xtgnp6 inp tg topp vss sg13_hv_nmos w=8u l=0.45u
xtgpp1 inp tgb topp vdd sg13_hv_pmos w=8u l=0.4u      $ 3 x 8u: lowers Ron above 1 V input at tt
xtgpp2 inp tgb topp vdd sg13_hv_pmos w=8u l=0.4u
xtgpp3 inp tgb topp vdd sg13_hv_pmos w=8u l=0.4u

* ---- half-size dummies, positive side ---------------------------------------
xdmnp1 topp tgb topp vss sg13_hv_nmos w=8u l=0.45u    $ half of 48u NMOS
xdmnp2 topp tgb topp vss sg13_hv_nmos w=8u l=0.45u
xdmnp3 topp tgb topp vss sg13_hv_nmos w=8u l=0.45u
xdmpp1 topp tg topp vdd sg13_hv_pmos w=4u l=0.4u      $ half of 24u PMOS
xdmpp2 topp tg topp vdd sg13_hv_pmos w=4u l=0.4u
xdmpp3 topp tg topp vdd sg13_hv_pmos w=4u l=0.4u

* ---- input transmission gates, negative side --------------------------------
xtgnn1 inn tg topn vss sg13_hv_nmos w=8u l=0.45u
xtgnn2 inn tg topn vss sg13_hv_nmos w=8u l=0.45u
xtgnn3 inn tg topn vss sg13_hv_nmos w=8u l=0.45u
xtgnn4 inn tg topn vss sg13_hv_nmos w=8u l=0.45u
xtgnn5 inn tg topn vss sg13_hv_nmos w=8u l=0.45u
xtgnn6 inn tg topn vss sg13_hv_nmos w=8u l=0.45u
xtgpn1 inn tgb topn vdd sg13_hv_pmos w=8u l=0.4u
xtgpn2 inn tgb topn vdd sg13_hv_pmos w=8u l=0.4u
xtgpn3 inn tgb topn vdd sg13_hv_pmos w=8u l=0.4u

* ---- half-size dummies, negative side ---------------------------------------
xdmnn1 topn tgb topn vss sg13_hv_nmos w=8u l=0.45u
xdmnn2 topn tgb topn vss sg13_hv_nmos w=8u l=0.45u
xdmnn3 topn tgb topn vss sg13_hv_nmos w=8u l=0.45u
xdmpn1 topn tg topn vdd sg13_hv_pmos w=4u l=0.4u
xdmpn2 topn tg topn vdd sg13_hv_pmos w=4u l=0.4u
xdmpn3 topn tg topn vdd sg13_hv_pmos w=4u l=0.4u

* ---- hold capacitors ----------------------------------------------------------
* Four 250 fF units a side, for the common-centroid array. MIM top plate on the
* input side, so that the Metal5 plate's substrate capacitance sits on the
* switched node.
xchp1 topp botp cap_cmim w=12.86u l=12.86u            $ 250 fF unit, 4 make 1 pF
xchp2 topp botp cap_cmim w=12.86u l=12.86u
xchp3 topp botp cap_cmim w=12.86u l=12.86u
xchp4 topp botp cap_cmim w=12.86u l=12.86u
xchn1 topn botn cap_cmim w=12.86u l=12.86u
xchn2 topn botn cap_cmim w=12.86u l=12.86u
xchn3 topn botn cap_cmim w=12.86u l=12.86u
xchn4 topn botn cap_cmim w=12.86u l=12.86u

* ---- bottom-plate switches M3, M4 -------------------------------------------
xm3a botp bot vss vss sg13_hv_nmos w=5u l=0.45u       $ 2 x 5u: about 140 ohm at tt in series with the follower gate
xm3b botp bot vss vss sg13_hv_nmos w=5u l=0.45u
xm4a botn bot vss vss sg13_hv_nmos w=5u l=0.45u
xm4b botn bot vss vss sg13_hv_nmos w=5u l=0.45u

* ---- cut-off switch M0 -------------------------------------------------------
* Its falling gate edge is the sampling instant. 20u keeps R_M0 Ch / 2 near
* 50 ps at ss_hot by estimate, so its mismatch adds well under 1 ps of skew.
xm0a botp cut botn vss sg13_hv_nmos w=5u l=0.45u
xm0b botp cut botn vss sg13_hv_nmos w=5u l=0.45u
xm0c botp cut botn vss sg13_hv_nmos w=5u l=0.45u
xm0d botp cut botn vss sg13_hv_nmos w=5u l=0.45u

* ---- auxiliary capacitor and steering switch M7 -----------------------------
* M7 is split into two equal gates, one beside each top plate, so that its own
* channel charge reaches both top plates alike.
xm7np topp aux auxp vss sg13_hv_nmos w=4u l=0.45u     $ with the PMOS, a few hundred ohm, keeps Caux's tracking lag short
xm7pp topp auxb auxp vdd sg13_hv_pmos w=4u l=0.4u
xcaux1 auxp auxn cap_cmim w=12.86u l=12.86u           $ 2 units, 500 fF: about 3 Cg as estimated, not measured
xcaux2 auxp auxn cap_cmim w=12.86u l=12.86u
xm7nn topn aux auxn vss sg13_hv_nmos w=4u l=0.45u
xm7pn topn auxb auxn vdd sg13_hv_pmos w=4u l=0.4u

* ---- estimated wire loads -----------------------------------------------------

.ends holdwell_path

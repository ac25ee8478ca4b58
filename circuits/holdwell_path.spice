* -----------------------------------------------------------------------------
* holdwell_path.spice    One bottom-plate sampling path of the pair
* -----------------------------------------------------------------------------
* Switches wider than about 5 um are repeated instances, because the kit draws
* each instance's length on its own and separate draws average out between
* the two paths.

.subckt holdwell_path inp inn topp topn cut tg tgb aux auxb bot vdd vss

* ---- input transmission gates, positive side --------------------------------
* NMOS carries the signal at 0.8 V common mode, where the PMOS barely conducts
xtgnp1 inp tg topp vss sg13_hv_nmos w=8u l=0.45u      $ 12 x 8u: Ron bow 5.9 ohm at ss_hot, 4.4 at ss_cold
xtgnp2 inp tg topp vss sg13_hv_nmos w=8u l=0.45u
xtgnp3 inp tg topp vss sg13_hv_nmos w=8u l=0.45u
xtgnp4 inp tg topp vss sg13_hv_nmos w=8u l=0.45u
xtgnp5 inp tg topp vss sg13_hv_nmos w=8u l=0.45u
xtgnp6 inp tg topp vss sg13_hv_nmos w=8u l=0.45u
xtgnp7 inp tg topp vss sg13_hv_nmos w=8u l=0.45u
xtgnp8 inp tg topp vss sg13_hv_nmos w=8u l=0.45u
xtgnp9 inp tg topp vss sg13_hv_nmos w=8u l=0.45u
xtgnp10 inp tg topp vss sg13_hv_nmos w=8u l=0.45u
xtgnp11 inp tg topp vss sg13_hv_nmos w=8u l=0.45u
xtgnp12 inp tg topp vss sg13_hv_nmos w=8u l=0.45u
xtgpp1 inp tgb topp vdd sg13_hv_pmos w=8u l=0.4u      $ 5 x 8u: lowers Ron above 1 V input, 0.2 ohm less bow than 3 at ss_hot
xtgpp2 inp tgb topp vdd sg13_hv_pmos w=8u l=0.4u
xtgpp3 inp tgb topp vdd sg13_hv_pmos w=8u l=0.4u
xtgpp4 inp tgb topp vdd sg13_hv_pmos w=8u l=0.4u
xtgpp5 inp tgb topp vdd sg13_hv_pmos w=8u l=0.4u

* ---- half-size dummies, positive side ---------------------------------------
xdmnp1 topp tgb topp vss sg13_hv_nmos w=8u l=0.45u    $ half of 96u NMOS
xdmnp2 topp tgb topp vss sg13_hv_nmos w=8u l=0.45u
xdmnp3 topp tgb topp vss sg13_hv_nmos w=8u l=0.45u
xdmnp4 topp tgb topp vss sg13_hv_nmos w=8u l=0.45u
xdmnp5 topp tgb topp vss sg13_hv_nmos w=8u l=0.45u
xdmnp6 topp tgb topp vss sg13_hv_nmos w=8u l=0.45u
xdmpp1 topp tg topp vdd sg13_hv_pmos w=4u l=0.4u      $ half of 40u PMOS
xdmpp2 topp tg topp vdd sg13_hv_pmos w=4u l=0.4u
xdmpp3 topp tg topp vdd sg13_hv_pmos w=4u l=0.4u
xdmpp4 topp tg topp vdd sg13_hv_pmos w=4u l=0.4u
xdmpp5 topp tg topp vdd sg13_hv_pmos w=4u l=0.4u

* ---- input transmission gates, negative side --------------------------------
xtgnn1 inn tg topn vss sg13_hv_nmos w=8u l=0.45u
xtgnn2 inn tg topn vss sg13_hv_nmos w=8u l=0.45u
xtgnn3 inn tg topn vss sg13_hv_nmos w=8u l=0.45u
xtgnn4 inn tg topn vss sg13_hv_nmos w=8u l=0.45u
xtgnn5 inn tg topn vss sg13_hv_nmos w=8u l=0.45u
xtgnn6 inn tg topn vss sg13_hv_nmos w=8u l=0.45u
xtgnn7 inn tg topn vss sg13_hv_nmos w=8u l=0.45u
xtgnn8 inn tg topn vss sg13_hv_nmos w=8u l=0.45u
xtgnn9 inn tg topn vss sg13_hv_nmos w=8u l=0.45u
xtgnn10 inn tg topn vss sg13_hv_nmos w=8u l=0.45u
xtgnn11 inn tg topn vss sg13_hv_nmos w=8u l=0.45u
xtgnn12 inn tg topn vss sg13_hv_nmos w=8u l=0.45u
xtgpn1 inn tgb topn vdd sg13_hv_pmos w=8u l=0.4u
xtgpn2 inn tgb topn vdd sg13_hv_pmos w=8u l=0.4u
xtgpn3 inn tgb topn vdd sg13_hv_pmos w=8u l=0.4u
xtgpn4 inn tgb topn vdd sg13_hv_pmos w=8u l=0.4u
xtgpn5 inn tgb topn vdd sg13_hv_pmos w=8u l=0.4u

* ---- half-size dummies, negative side ---------------------------------------
xdmnn1 topn tgb topn vss sg13_hv_nmos w=8u l=0.45u
xdmnn2 topn tgb topn vss sg13_hv_nmos w=8u l=0.45u
xdmnn3 topn tgb topn vss sg13_hv_nmos w=8u l=0.45u
xdmnn4 topn tgb topn vss sg13_hv_nmos w=8u l=0.45u
xdmnn5 topn tgb topn vss sg13_hv_nmos w=8u l=0.45u
xdmnn6 topn tgb topn vss sg13_hv_nmos w=8u l=0.45u
xdmpn1 topn tg topn vdd sg13_hv_pmos w=4u l=0.4u
xdmpn2 topn tg topn vdd sg13_hv_pmos w=4u l=0.4u
xdmpn3 topn tg topn vdd sg13_hv_pmos w=4u l=0.4u
xdmpn4 topn tg topn vdd sg13_hv_pmos w=4u l=0.4u
xdmpn5 topn tg topn vdd sg13_hv_pmos w=4u l=0.4u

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
xm3a botp bot vss vss sg13_hv_nmos w=5u l=0.45u       $ 6 x 5u: in series with the follower gate in hold, for noise
xm3b botp bot vss vss sg13_hv_nmos w=5u l=0.45u
xm3c botp bot vss vss sg13_hv_nmos w=5u l=0.45u
xm3d botp bot vss vss sg13_hv_nmos w=5u l=0.45u
xm3e botp bot vss vss sg13_hv_nmos w=5u l=0.45u
xm3f botp bot vss vss sg13_hv_nmos w=5u l=0.45u
xm4a botn bot vss vss sg13_hv_nmos w=5u l=0.45u
xm4b botn bot vss vss sg13_hv_nmos w=5u l=0.45u
xm4c botn bot vss vss sg13_hv_nmos w=5u l=0.45u
xm4d botn bot vss vss sg13_hv_nmos w=5u l=0.45u
xm4e botn bot vss vss sg13_hv_nmos w=5u l=0.45u
xm4f botn bot vss vss sg13_hv_nmos w=5u l=0.45u

* ---- cut-off switch M0 -------------------------------------------------------
* Its falling gate edge is the sampling instant. 20u keeps R_M0 Ch / 2 near
* 50 ps at ss_hot by estimate, so its mismatch adds well under 1 ps of skew.
xm0a botp cut botn vss sg13_hv_nmos w=5u l=0.45u
xm0b botp cut botn vss sg13_hv_nmos w=5u l=0.45u
xm0c botp cut botn vss sg13_hv_nmos w=5u l=0.45u
xm0d botp cut botn vss sg13_hv_nmos w=5u l=0.45u

* ---- auxiliary capacitor and steering switch M7 -----------------------------
* M7 is split into two equal gates, one beside each top plate, so that its own
* channel charge reaches both top plates alike. Caux of 250 fF is the balance
* between the TG charge it absorbs and the lag it adds to the top plates.
xm7np1 topp aux auxp vss sg13_hv_nmos w=4u l=0.45u    $ 2 x 4u each way: 16u slowed the aux edges and cost SFDR
xm7np2 topp aux auxp vss sg13_hv_nmos w=4u l=0.45u
xm7pp1 topp auxb auxp vdd sg13_hv_pmos w=4u l=0.4u
xm7pp2 topp auxb auxp vdd sg13_hv_pmos w=4u l=0.4u
xcaux1 auxp auxn cap_cmim w=9.09u l=9.09u             $ 2 half units, 250 fF: 500 fF cost 6 dB at ss_hot, a pair keeps the centroid
xcaux2 auxp auxn cap_cmim w=9.09u l=9.09u
xm7nn1 topn aux auxn vss sg13_hv_nmos w=4u l=0.45u
xm7nn2 topn aux auxn vss sg13_hv_nmos w=4u l=0.45u
xm7pn1 topn auxb auxn vdd sg13_hv_pmos w=4u l=0.4u
xm7pn2 topn auxb auxn vdd sg13_hv_pmos w=4u l=0.4u

.ends holdwell_path

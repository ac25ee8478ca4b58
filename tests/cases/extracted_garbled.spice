* Extracted core with a capacitor value that is not a number, for holdwell.extracted
.subckt holdwell_core inp inn topap topan cut_a tg_a tgb_a aux_a auxb_a bot_a
+ topbp topbn cut_b tg_b tgb_b aux_b auxb_b bot_b vdd vss
X0 topap xpatha_botp cap_cmim l=12.86u w=12.86u
X1 topan xpatha_botn cap_cmim l=12.86u w=12.86u
X2 topbp xpathb_botp cap_cmim l=12.86u w=12.86u
X3 topbn xpathb_botn cap_cmim l=12.86u w=12.86u
X4 xpatha_botp cut_a xpatha_botn vss sg13_hv_nmos w=5u l=0.45u
X5 xpathb_botp cut_b xpathb_botn vss sg13_hv_nmos w=5u l=0.45u
X6 xpatha_botp bot_a vss vss sg13_hv_nmos w=5u l=0.45u
X7 xpathb_botp bot_b vss vss sg13_hv_nmos w=5u l=0.45u

* plates to ground
C0 topap vss 10f
C1 topan vss 11e-15
C2 topbp vss 10.2f
C3 topbn vss 11.1fF
C4 xpatha_botp vss 6f
C5 xpatha_botn vss 5.5f
C6 xpathb_botp vss 6.3f
C7 xpathb_botn vss 5.6f

* top to bottom plate, counted on both
C8 topap xpatha_botp 1.5f

* clocks to bottom plates, own path and across
C9 cut_a xpatha_botp 0,4f
C10 cut_a xpatha_botn 0.2f
C11 cut_b xpathb_botp 0.35f
C12 cut_b xpathb_botn 0.2f
C13 tg_b xpatha_botp 0.05f
C14 bot_a
+ xpatha_botn 3e-16

* clocks to other nets
C15 tg_a tgb_a 2f
C16 tg_a vss 0.7p
.ends holdwell_core

* -----------------------------------------------------------------------------
* holdwell_nor2.spice    Thick-oxide two-input NOR
* -----------------------------------------------------------------------------

.subckt holdwell_nor2 a b y vdd vss wn=1u wp=4u
xna y     a vss   vss sg13_hv_nmos w={wn} l=0.45u
xnb y     b vss   vss sg13_hv_nmos w={wn} l=0.45u
xpa stack a vdd   vdd sg13_hv_pmos w={wp} l=0.4u   $ default twice the inverter PMOS for the stack
xpb y     b stack vdd sg13_hv_pmos w={wp} l=0.4u
.ends holdwell_nor2

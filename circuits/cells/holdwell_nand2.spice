* -----------------------------------------------------------------------------
* holdwell_nand2.spice    Thick-oxide two-input NAND
* -----------------------------------------------------------------------------

.subckt holdwell_nand2 a b y vdd vss wn=2u wp=2u
xna y     a stack vss sg13_hv_nmos w={wn} l=0.45u   $ default doubled for the stack
xnb stack b vss   vss sg13_hv_nmos w={wn} l=0.45u
xpa y     a vdd   vdd sg13_hv_pmos w={wp} l=0.4u
xpb y     b vdd   vdd sg13_hv_pmos w={wp} l=0.4u
.ends holdwell_nand2

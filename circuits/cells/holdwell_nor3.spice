* -----------------------------------------------------------------------------
* holdwell_nor3.spice    Thick-oxide three-input NOR
* -----------------------------------------------------------------------------

.subckt holdwell_nor3 a b c y vdd vss wn=1u wp=6u
xna y     a vss   vss sg13_hv_nmos w={wn} l=0.45u
xnb y     b vss   vss sg13_hv_nmos w={wn} l=0.45u
xnc y     c vss   vss sg13_hv_nmos w={wn} l=0.45u
xpa upper a vdd   vdd sg13_hv_pmos w={wp} l=0.4u   $ default three times the inverter PMOS for the stack
xpb lower b upper vdd sg13_hv_pmos w={wp} l=0.4u
xpc y     c lower vdd sg13_hv_pmos w={wp} l=0.4u
.ends holdwell_nor3

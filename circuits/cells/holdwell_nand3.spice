* -----------------------------------------------------------------------------
* holdwell_nand3.spice    Thick-oxide three-input NAND
* -----------------------------------------------------------------------------

.subckt holdwell_nand3 a b c y vdd vss wn=3u wp=2u
xna y      a upper  vss sg13_hv_nmos w={wn} l=0.45u   $ default tripled for the stack
xnb upper  b lower  vss sg13_hv_nmos w={wn} l=0.45u
xnc lower  c vss    vss sg13_hv_nmos w={wn} l=0.45u
xpa y      a vdd    vdd sg13_hv_pmos w={wp} l=0.4u
xpb y      b vdd    vdd sg13_hv_pmos w={wp} l=0.4u
xpc y      c vdd    vdd sg13_hv_pmos w={wp} l=0.4u
.ends holdwell_nand3

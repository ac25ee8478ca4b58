* -----------------------------------------------------------------------------
* holdwell_latch_nor.spice    Static latch with NOR output and clear
* -----------------------------------------------------------------------------

* The input gate writes over a weak keeper, which keeps the cell at eight
* devices. Every input that drives d must be a full-strength gate output.
.subckt holdwell_latch_nor d enable enable_b clear q vdd vss wn=1u wp=4u length=0.45u

* input gate, open while enable is high
xnd   d       enable   store   vss sg13_hv_nmos w=1u   l=0.45u   $ minimum pair, strong against the keeper
xpd   d       enable_b store   vdd sg13_hv_pmos w=1u   l=0.4u

* q = NOR(store, clear)
xna   q       store    vss     vss sg13_hv_nmos w={wn} l={length}
xnb   q       clear    vss     vss sg13_hv_nmos w={wn} l={length}
xpa   stack   store    vdd     vdd sg13_hv_pmos w={wp} l={length}   $ default twice the inverter PMOS for the stack
xpb   q       clear    stack   vdd sg13_hv_pmos w={wp} l={length}

* keeper
xnk   store   q        vss     vss sg13_hv_nmos w=0.3u l=1.5u   $ about a tenth of the input gate's drive
xpk   store   q        vdd     vdd sg13_hv_pmos w=0.3u l=1.5u
.ends holdwell_latch_nor

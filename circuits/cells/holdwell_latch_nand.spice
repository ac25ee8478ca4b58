* -----------------------------------------------------------------------------
* holdwell_latch_nand.spice    Static latch with NAND output and clear
* -----------------------------------------------------------------------------

* The input gate writes over a weak keeper, which keeps the cell at eight
* devices. Every input that drives d must be a full-strength gate output.
.subckt holdwell_latch_nand d enable enable_b clear_n q vdd vss wn=2u wp=2u

* input gate, open while enable is high
xnd   d       enable   store   vss sg13_hv_nmos w=1u   l=0.45u   $ minimum pair, strong against the keeper
xpd   d       enable_b store   vdd sg13_hv_pmos w=1u   l=0.4u

* q = NAND(store, clear_n)
xna   q       store    stack   vss sg13_hv_nmos w={wn} l=0.45u   $ default doubled for the stack
xnb   stack   clear_n  vss     vss sg13_hv_nmos w={wn} l=0.45u
xpa   q       store    vdd     vdd sg13_hv_pmos w={wp} l=0.4u
xpb   q       clear_n  vdd     vdd sg13_hv_pmos w={wp} l=0.4u

* keeper
xnk   store   q        vss     vss sg13_hv_nmos w=0.3u l=1.5u   $ about a tenth of the input gate's drive
xpk   store   q        vdd     vdd sg13_hv_pmos w=0.3u l=1.5u
.ends holdwell_latch_nand

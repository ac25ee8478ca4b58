* -----------------------------------------------------------------------------
* holdwell_dff.spice    Rising-edge D flip-flop with clear
* -----------------------------------------------------------------------------

* Once a rising edge has pulled set_n or reset_n low, the input latches are
* locked until the clock falls, so a clear released just after that edge
* leaves the flip-flop cleared.

* Devices are kept small because the flip-flops are off the sampling path
* and only toggle the select, so the 1.5u NMOS just offsets the three-high
* stacks.
.subckt holdwell_dff d clk clear_n q qb vdd vss wn=1.5u wp=1u

* upper = NAND(lower, set_n)
xn1a upper   lower   n1a     vss sg13_hv_nmos w={wn} l=0.45u
xn1b n1a     set_n   vss     vss sg13_hv_nmos w={wn} l=0.45u
xp1a upper   lower   vdd     vdd sg13_hv_pmos w={wp} l=0.4u
xp1b upper   set_n   vdd     vdd sg13_hv_pmos w={wp} l=0.4u

* set_n = NAND(upper, clk, clear_n)
xn2a set_n   clk     n2a     vss sg13_hv_nmos w={wn} l=0.45u
xn2b n2a     upper   n2b     vss sg13_hv_nmos w={wn} l=0.45u
xn2c n2b     clear_n vss     vss sg13_hv_nmos w={wn} l=0.45u
xp2a set_n   clk     vdd     vdd sg13_hv_pmos w={wp} l=0.4u
xp2b set_n   upper   vdd     vdd sg13_hv_pmos w={wp} l=0.4u
xp2c set_n   clear_n vdd     vdd sg13_hv_pmos w={wp} l=0.4u

* reset_n = NAND(set_n, clk, lower)
xn3a reset_n clk     n3a     vss sg13_hv_nmos w={wn} l=0.45u
xn3b n3a     set_n   n3b     vss sg13_hv_nmos w={wn} l=0.45u
xn3c n3b     lower   vss     vss sg13_hv_nmos w={wn} l=0.45u
xp3a reset_n clk     vdd     vdd sg13_hv_pmos w={wp} l=0.4u
xp3b reset_n set_n   vdd     vdd sg13_hv_pmos w={wp} l=0.4u
xp3c reset_n lower   vdd     vdd sg13_hv_pmos w={wp} l=0.4u

* lower = NAND(reset_n, d, clear_n)
xn4a lower   reset_n n4a     vss sg13_hv_nmos w={wn} l=0.45u
xn4b n4a     d       n4b     vss sg13_hv_nmos w={wn} l=0.45u
xn4c n4b     clear_n vss     vss sg13_hv_nmos w={wn} l=0.45u
xp4a lower   reset_n vdd     vdd sg13_hv_pmos w={wp} l=0.4u
xp4b lower   d       vdd     vdd sg13_hv_pmos w={wp} l=0.4u
xp4c lower   clear_n vdd     vdd sg13_hv_pmos w={wp} l=0.4u

* output latch
xn5a q       set_n   n5a     vss sg13_hv_nmos w={wn} l=0.45u
xn5b n5a     qb      vss     vss sg13_hv_nmos w={wn} l=0.45u
xp5a q       set_n   vdd     vdd sg13_hv_pmos w={wp} l=0.4u
xp5b q       qb      vdd     vdd sg13_hv_pmos w={wp} l=0.4u

xn6a qb      reset_n n6a     vss sg13_hv_nmos w={wn} l=0.45u
xn6b n6a     q       n6b     vss sg13_hv_nmos w={wn} l=0.45u
xn6c n6b     clear_n vss     vss sg13_hv_nmos w={wn} l=0.45u
xp6a qb      reset_n vdd     vdd sg13_hv_pmos w={wp} l=0.4u
xp6b qb      q       vdd     vdd sg13_hv_pmos w={wp} l=0.4u
xp6c qb      clear_n vdd     vdd sg13_hv_pmos w={wp} l=0.4u
.ends holdwell_dff

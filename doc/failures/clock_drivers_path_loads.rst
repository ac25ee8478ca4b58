==============================================
Clock drivers left at the earlier path's loads
==============================================

Seen
   With the corner-worked sampling path (ten input NMOS, six M3 and M4 and
   two M7 devices a side) the whole cell gave 61.6 dB of SFDR at tt and
   56.0 dB at ff_cold (sfdr80, extracted core), with HD3 the largest spur,
   while it gave 65.4 dB at ss_hot. The core alone, driven by ideal phases
   copied from a clkgen run with the earlier loads, sampled cleanly.

Cause
   The tg, aux and bot gate loads had grown by 1.7, 4 and 3 times, and the
   clock generator's last stages were still sized for the earlier loads.
   The aux edge took 388 ps and the bot edge 297 ps at ss_hot, so the
   charge-steering switch and the bottom-plate switches were still moving
   when the next step of the sequence began, which hurt most where the
   gaps are shortest.

Fix
   The tg, aux, auxb and bot drivers were scaled with their loads and the
   tgb driver by about 1.25. SFDR then read 68.1 dB at tt, 68.1 dB at
   ss_hot, 70.0 dB at ss_cold and 69.7 dB at ff_cold (sfdr80, extracted
   core). The clkgen bench now loads the outputs with the new gates.

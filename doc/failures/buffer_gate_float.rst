================================
Buffer gate precharge costs SFDR
================================

Seen
   The buffer gates ``gp`` and ``gn`` float between one mux switch opening
   and the other closing, and the next path shares its charge with whatever
   level is left, so 4.07 % of the previous held value reaches the next
   sample at ss_hot (``carry_a`` of bench ``mux_gate``, schematic). To
   remove that memory, both gates were pulled to vss through a 2u NMOS each
   during the break-before-make gap, driven by a new clock generator output
   that started one gap after the sampling edge and ended one gap before the
   new mux closed. The carried fraction fell to -0.07 % and the lowest gate
   level became -0.093 V whatever the signal (``mux_gate``, ss_hot,
   schematic). The function tone improved (held_error_mv 0.159 against
   0.211, tt, schematic), but SFDR at 19.375 MHz fell from 71.70 to
   67.12 dB and the image rose from -116 to -86 dBc (``sfdr80``, tt,
   schematic).

Cause
   The precharge left the follower outputs at levels that still held the
   previous sample. In scratch runs of the whole cell with a 17.5 MHz tone at
   tt, the outputs at the end of the precharge depended on it by 72 to 85 mV,
   and the gate of the follower current sources (ibias) by 45 mV. Holding
   that gate at a fixed voltage removed most of HD2 but left HD3 at
   -68.1 dBc, against -67.7 dBc with the bias block and -71.9 dBc without
   the precharge. Ending the precharge one gap later gave -68.1 dBc, and
   shorting gp to gn instead of pulling both to vss gave -65.9 dBc.

   The later equalise variants of the failure note "Buffer equalise costs
   SFDR at 80 MS/s" separate two effects. A short of gp to gn alone leaves
   the outputs about 0.33 % of the previous sample apart at the end of the
   gap, and the follower's gate-source capacitance takes that into the next
   sample (sfdr_10 fell to 58.83 dB at tt, extracted core). Shorting outp to
   outn as well leaves nothing in the buffer (carry 0.003 % at tt, step,
   schematic), yet sfdr_80 at ss_hot still fell from 68.08 to 65.52 dB. The
   floating gates carried a cubic of the previous sample besides k times it,
   and at 19.375 MHz its third harmonic cancels part of the HD3 of the
   tracking. Any reset that clears the memory therefore shows the tracking
   distortion alone, which the precharge did as well.

Fix
   The precharge was taken out. The gates and outputs are now equalised in
   the gap instead, with the input TG widened to give the tracking
   distortion room (failure note "Buffer equalise costs SFDR at 80 MS/s").

==============================================
Buffer gate precharge moves the follower bias
==============================================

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
   Every period the follower outputs fell by the whole held level during
   the precharge and rose again after the mux closed. In a scratch run of
   the whole cell with a 17.5 MHz tone at tt, the gate of the follower
   current sources (ibias) moved by 45 mV at the end of the precharge
   depending on the previous sample, and the outputs by 72 to 85 mV, so a
   nonlinear memory of the previous sample took the place of the linear
   one. Ending the precharge one gap later changed HD3 by only 0.4 dB, and
   shorting gp to gn instead of pulling both to vss gave 1.8 dB more HD3
   than the precharge to vss (same scratch runs).

Fix
   Not fixed. The precharge was taken out again, and the generator and mux
   are as before it. A precharge needs a follower bias that the output swing
   does not move, such as a decoupled or separate bias for the current
   sources, which belongs to the buffer and bias blocks. ``mux_gate`` keeps
   measuring the gate level and the sharing coefficients.

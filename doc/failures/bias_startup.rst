===========================================
Slow start of the follower bias
===========================================

Seen
   In the first whole ``signoff run``, ``function`` and ``sfdr80`` at ss_cold
   gave no figure. The measurement code refused both records as not
   coherent, because the first held samples after reset read about 30 mV
   while the tone was at full scale. The buffer outputs sat near 0.28 V until
   about 60 ns.

Cause
   The benches start from power-up with every node at 0 V, so the gates of
   the follower current sources start at vdd. Together they hold about 5 pF,
   and the 20 uA reference current alone needs about 200 ns to pull them down
   to their working level at ss_cold. Reset was released at 30 ns, long
   before the followers had their current. Near the end the node settles with
   a time constant of about 45 ns, set by the gate capacitance and the
   reference diode's transconductance.

Fix
   The bench fixture draws 200 uA from ibias for the first 15 ns, then the
   normal 20 uA, and reset is released at 90 ns in the 80 MS/s benches and at
   222 ns in the 10 MS/s bench. The start-up time of the bias after power-up
   belongs in the datasheet. The current sources were not made smaller,
   because their size sets the headroom at 3.0 V.

=========================================
Reset testbench read the wrong samples
=========================================

Seen
   The first run of ``reset`` at tt printed sample 0 850 mV off and two
   invalid samples. In the rerun the speed-low figures matched speed high
   to five digits in the ibias voltage, and the supply current in speed low
   was 1.02 mA against 0.28 mA for power_10.

Cause
   Two faults of the deck, not of the circuit. Sample 0 was read at the
   first rising clk edge after rst_n rose, but the release is taken on the
   next falling edge, so that edge still found both paths in reset and the
   output equalised to zero. The speed-low run set ``alter espeed gain = 0``
   before ``reset``, which parses the deck again and put speed back high.

Fix
   Sample 0 is now the rising edge after the first falling edge after the
   release, and the speed is altered after ``reset``, as in the startup
   bench. The rerun gives ibias 2.145 V in speed high and 2.496 V in speed
   low at tt, and a running supply current of 280 uA in speed low, which
   matches power_10 (0.924 mW at 3.3 V). Only the reruns are reported.

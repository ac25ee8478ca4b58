=============================================
Review benches probed the schematic core
=============================================

Seen
   Once the sign-off configuration simulated the extracted core,
   ``path_bottom`` stopped at ss_hot and ff_cold with "no data saved for
   Transient analysis", and every one of its measures failed.

Cause
   The deck saved and measured the bottom plates by their schematic names
   (``xdut.xcore.xpatha.botp``). The extracted core is one flat subcircuit
   whose inner nets are named ``xpatha_botp``, so the saved vectors did not
   exist and ngspice ran no analysis. ``bottom_leak`` forced the plates by
   the same names, where a voltage source on a missing node would have
   made a new node and forced nothing.

Fix
   Both benches use the extracted names (``xdut.xcore.xpatha_botp``), with a
   comment that the configuration simulates the drawn core.

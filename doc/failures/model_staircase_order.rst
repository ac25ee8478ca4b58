===================================
Model half-rate spur low at ff_cold
===================================

Seen
   With the first staircase of ``model_static`` the sfdr80 command at
   ff_cold (extracted core) gave a model half-rate spur of -81.6 dBc
   against -69.7 dBc of the transistor record, which set the transistor
   SFDR, so ``model_error_db`` was 2.24 dB there against 0.31 to 0.54 dB at
   the other corners. A second fit, taking the held value from the top
   plates before the mux closes and the sharing as a separate linear term,
   did worse (4.58 dB at ff_cold) and was taken out. Its cause was not
   traced.

Cause
   In the first level order the first sample after each step fell to the
   two paths unevenly, so each path's x^2 term was fitted mostly on steps of
   one sign. The two paths' second-order terms came out different, and the
   model's fs/2 spur did not follow the transistors'.

Fix
   The levels run 0, 0.75, -1, -0.25, 0.5, -0.75, 1, 0.25, -0.5 V, so that
   each path meets steps of both signs and holds all nine levels. The CI
   run then gave 1.07, 0.51, 0.85 and 0.73 dB at tt, ss_hot, ss_cold and
   ff_cold, and the model's half-rate spur at ff_cold was -69.0 dBc against
   -69.7 dBc.

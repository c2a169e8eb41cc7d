Operating point of a mismatch sample lost to node guesses
========================================================

After the stretcher and the restore switches were added, the model bench
failed at tt on mismatch sample 16: the operating point fell back to ngspice's
transient method and ended with the CSA at the rail (``out`` 1.74 V). The
other 15 samples converged. The regenerated node guesses held values for the
new mode controls (``gate``, ``blr`` and the shaper's ``blrb``, ``blrh``,
``parkb``, ``parkh`` and ``parks``). Without those seven guesses the sample
converged at once, and with the earlier guess file too.

``tools/nodeset.py`` now leaves out the mode controls and every node of the
stretcher, whose logic settles on its own. Sample 16 then converges directly
(baseline -1.6 mV).

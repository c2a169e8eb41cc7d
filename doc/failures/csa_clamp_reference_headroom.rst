Clamp reference source unsaturated above the clamp stack
========================================================

The clamp that keeps the feedback stack from turning off compares ``vgf``
with ``vcl``, the gate of a diode-connected copy of the stack fed by the PMOS
source MC1 (W = 0.42 um, L = 10 um). With the copy stacked three high, as the
feedback stack is, ``vcl`` rose to 1.56 V at ff_hot for 87 nA, and MC1 had
15 mV more than its vdsat (the operating-point bench asks for 50 mV). At
L = 20 um it carries 44 nA, ``vcl`` falls by 70 mV and the margin is 89 mV at
ff_hot.

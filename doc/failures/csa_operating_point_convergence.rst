Operating point lost with a stacked feedback device
===================================================

The feedback device is a stack of three nfet_01v8_lvt of W = 0.42 um,
L = 8 um in series, and the shaper's 100 copies are stacked the same way,
because the models give a stack about 2q I of drain noise against 1.6 times
for one device. The nodes between the devices carry the nanoampere current of
the feedback path and nothing else. With the stacks, ngspice's operating point
search failed at some corners and not at others, and which ones changed with
every option tried: rshunt of 1e12 to 1e14 Ohm, more iterations, finer gmin
and source stepping, tighter tolerances, a supply ramp in a transient of 2 ms.
The CSA alone converged by source stepping at every corner, so the failure
comes from the CSA together with the shaper's copies and its baseline holder.
After a failed search ngspice falls back to a 10 us transient and reports
success, and the state it leaves has the CSA output at a rail. One such state
gave 0.37 e rms from the noise bench, with no error, with the first two-device
stack.

Node guesses for one node or a few (the input, the output, ``vgf``, the stack
nodes and the holder) did not help, but a full set of guesses from a converged
solution converged at once, also at most other corners and over mismatch
samples. ``tools/nodeset.py`` writes such sets, one for each process, into
``spice/channel.nodeset``, which every bench includes and which picks its set
by the kit's process parameter. The generator keeps a solution only when the
CSA input sits at its replica level, the stack has its drop and the shaper
output its baseline, and when ngspice reached it without the transient
fallback. It must be rerun after a circuit change. The benches still check the
same levels before they print a figure.

A first pseudo-resistor for the sink's gate filter, and a long resistor for
the PMOS cascode gate, also stopped the operating point at ss_cold and
ss_hot. The cause there was one geometry: nfet_01v8 with W = 0.42 um and
L = 20 um gives no usable model at ss, -10 C and 85 C, and a lone device of
that size fails to simulate. Both use shorter devices now.

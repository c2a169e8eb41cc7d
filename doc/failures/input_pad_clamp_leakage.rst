Input pad clamps drawing leakage out of the input
=================================================

The first pad had a gate-grounded nfet_01v8 and pfet_01v8 of W = 20 um,
L = 0.5 um each. With the pad held at 0.6 to 1.2 V (single-device runs with
gmin at 1e-15 S) the NMOS clamp drew 67 to 76 pA out of the input at ff_hot
and 31 to 36 pA at ss_hot, and it hardly changed with L (58 pA at L = 2 um),
because in the kit's model this current scales with the width and not with
the channel length. The PMOS clamp leaked under 2 pA into the pad at every
corner. The net current therefore flowed out of the input. The feedback stack
conducts from the input to the output only, so with no strip leakage the CSA
output ran to the rail at ff_hot.

The NMOS clamp is now W = 1 um, L = 1 um (2.1 to 2.3 pA at ff_hot, 1.0 to
1.1 pA at ss_hot, 0.03 pA at tt). The PMOS clamp is W = 10 um, L = 0.2 um,
whose short-channel subthreshold current (41 to 74 pA at ff_hot, 3.5 to 5.6 pA
at ss_hot, 0.06 to 0.11 pA at tt) outweighs it, so the net leakage flows into
the input. At ss_cold both are below 2 fA, the NMOS slightly larger, far below
the gmin currents of the simulator. The PMOS clamp's leakage adds its shot
noise, 14.5 e rms at ff_hot in the noise bench.

Shaper stage 2 in the restore state
===================================

The restore first shorted ``out`` to ``n2`` through a transmission gate, so
that stage 2 follows ``vbl``. The stability bench, which opens both stages
again with the restore held, gave that follower loop 41 degrees at tt at a
47 MHz crossover. With unity feedback the loop crosses over near the
amplifier's own unity-gain frequency.

A resistor ``Rr`` in series with the switch lets ``C2`` set the feedback
above the band, as in normal operation. 100 kOhm gave 56.5 degrees at tt,
200 kOhm 65 degrees at tt but 50.5 at ff_hot, 500 kOhm 61 at ff_hot. ``Rr``
is now 930 kOhm, equal to ``R2``, which gives 65.3 to 82.5 degrees over the
corners. ``C2`` then discharges through ``Rr`` in about 70 ns, well inside
the 0.4 us restore.

The first restore of stage 1 parked all five units of ``Cs`` on ``vbl``. A
hand analysis of that state (design review, V1) found the loop closed by
``Rs`` alone, near zero phase margin. One unit, ``Cs4``, stays in the loop,
which the bench gives 67.9 to 71.2 degrees, and carries the stage's signal
charge, which decays through ``Rs`` with 0.1 us during the restore.

Pulse stretcher gate stuck at mid-rail after the longest gate
============================================================

In the mode bench at tt (restore on, 150 pA leakage step after a 70 pA trial)
the gate latch ``g`` did not fall when the longest-gate timer ran out 8 us
after a stuck baseline started it. It settled at 0.85 to 0.95 V and the gate
stayed high for the rest of the run, so the holder never saw the error. The
timer was cleared by ``gn``, the gate latch's own inverted output, so the
reset formed a loop: ``g`` falling turned ``gn`` up, which discharged the
timer and removed the reset before the latch had flipped. The loop settled
where the clearing switch held the timer just under its threshold.

The timer is now cleared through two switches in series, ``gn`` and
``quiet``, so a gate that this timer ended keeps the reset until ``hit`` has
been low for the quiet time. The mode bench then gives two rising edges of
``hit`` and no gate in the last 20 us of the stuck case at every corner.

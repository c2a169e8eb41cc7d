Pulse stretcher disarmed by its own gate latch at ff_hot
=======================================================

In the mode bench at ff_hot the restore never started in the second
transient: ``armed`` fell at the rising edge of ``hit`` and the gate latch
never set. The gate latch is reset by ``quiet``, which stays high for a few
ns after ``hit`` rises, while the set input ``hit`` and ``armed`` is already
high. The latch's output rose part way during that overlap, and the armed
latch, reset by that output, cleared before ``quiet`` fell. At the other
corners the same glitch was too small to flip it.

The armed latch is now reset by ``g`` and not ``quiet`` (a NOR of ``gn`` and
``quiet``), which can only be high once ``quiet`` has fallen. The restore
then starts 0.68 to 0.87 us after the crossing at every corner.

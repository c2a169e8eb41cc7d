Pole-zero tail from the CSA's drawn feedback capacitor
======================================================

On the extracted CSA the shaper output stayed 4.5 mV below its baseline 8 us
after a 2200-electron hit at 0.2 nA and tt, and 2.3 to 7.6 mV over 20
mismatch samples, against 1.9 mV for the schematic of the first channel. The
tail has the sign of the pulse, so the CSA's pole was left uncancelled: the
current of the feedback stack's 100 copies matched 100 times that of the stack
to 0.3% at the operating point, but the drawn feedback capacitor had 2.9 fF
of wiring from ``in`` to ``out`` in parallel with its 53 fF, while each of the
shaper's 100 pole-zero units is 53 fF with no such wiring. Trimming C1 to
50.2 fF, so that the sum was 53 fF, brought the tail to 2.7 mV, and the
schematic CSA then gave 0.13 mV, so the stack and its copies leave about 3 fF
of further difference of their own. C1 is now 47.4 fF (4.72 um square),
which with its 2.7 fF of wiring gave 0.63 mV at 0.2 nA, 0.20 mV at 1 nA, and
0.4 to 3.6 mV over eight mismatch samples at 0.2 nA.

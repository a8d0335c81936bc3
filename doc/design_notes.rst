Design notes
============

Failures met while the first transistor cut was brought up, each with its
cause and the fix that went in. Figures name the bench and corner that gave
them.

Mismatch bench lost its normal-mode reading
-------------------------------------------

The first mismatch deck stored its normal-mode offset with ``let`` after the
first ``op`` and read it back after the third. Every run failed with
"vector offset_normal is not available". Each ``op`` opens a new plot in
ngspice, so a vector made in the first one is not visible from the third.
The deck now reads every value at the end by plot name (``op1``, ``op2``,
``op3``).

Bias current four times too high
--------------------------------

With a 40 um degeneration resistor the beta multiplier ran at 9.7 uA instead
of 2 uA (scratch deck at tt). The NMOS pair sat in strong inversion, where
the current falls with the square of the resistance rather than in
proportion to it. The resistor was lengthened, which brought the current to
3.4 uA at the first try.

Design notes
============

These notes keep each design failure met while building Abitone, with its cause and fix, and the numbers behind
each choice that a later reader would question. Figures name the run that made them.

Tail unit and lines
-------------------

Every CML block takes its tail current from a common tail unit, an npn13G2 (Nx=1) with an rppd emitter resistor of
w = 1 µm and l = 3.6 µm (995 Ω at typical, a DC run of the unit alone). A line is the unit's base voltage, so any
block that places k units on a line copies k times its current. ``tail_dac`` drives each line through an hv NMOS
follower, because 45 tails on the VCDL line would otherwise take their base current from the reference (review
finding R1).

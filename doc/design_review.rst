Second review of the plan: cases that held
==========================================

The second review read the plan and the specification without simulating. Of its two cases, both held for the
plan as written; each is now covered in the project (the review table in the docs folder names the tests).

1. Wake-up's final amplitude
----------------------------

The plan fixed neither the record length of the ``wake`` bench nor where its "final" amplitude comes from. A
bias node that recovers slowly after the kick (a 1.7 us time constant, say) would leave the band-pass output
still rising at the end of a 1 us record; taking that value as final makes a filter that is 2.5 dB low at
500 ns look settled in 330 ns.

Covered: the ``wake`` deck runs a second transient from an enabled operating point, with the same tone and code,
and the final amplitude is the mean over its last whole periods. ``meas.wake`` measures ``settle_ns`` against
that value and, where the wake-up record never enters the 1 dB band, prints the record's end and says it is a
lower bound. A unit test plants the case's drift.

2. A fixed current for the squaring resistor
--------------------------------------------

Gm follows IBB only while the squaring active resistor's current stays fixed as the code changes. The plan's
port lists gave the transconductor only ``ibb``, which scales with the code; biased from it, Gm goes as the
square root of IBB and the span from code 0 to code 15 shrinks to sqrt(19/4) = 2.18, short of the 2.33 that
6 to 14 MHz needs before any corner spread.

Covered: ``lgm`` and ``cdta`` have an ``ibr`` port, and ``tdac`` two fixed outputs ``ibr1``, ``ibr2``, gated
and kicked like ``ib1`` and ``ib2``; their current is counted in the power row.

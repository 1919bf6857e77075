Failure log
===========

Each entry is a failure met during design, with its cause and the fix. An
attempt at a missed limit is entered here too, with its figure and the run that
made it.

Write path
----------

Global lines high at the first write
   The first write bench started with both global lines at 1.68 V, and the
   low-swing write carried that level instead of its tap. Cause: a line that
   no driver holds settles at the level set by the off PMOS pull-up's leakage
   in the operating point. Fix: benches start the lines at VSS, and after
   power-up the macro is in the wake window, whose full-swing writes end with
   the return to VSS.

Measurement scripts
-------------------

Butterfly lobes split by the rotated axis
   The hold SNM script gave 0 for the lobe of the state with Q high. Cause: the
   lobes were split by the sign of the rotated axis, but the curves swap order
   in the second lobe, so its gap is negative there. Fix: each lobe is a run of
   one sign of the gap.

Monostable cell reported a noise margin
   Two inverters with a gain under one gave 0.16 V lobes in the script's test.
   Cause: the largest gap was taken over the whole curve. Fix: a lobe must be
   closed by a crossing of the curves at both ends, and an open run counts as
   no lobe.

Sweep missed the negative rail
   The lobe of the state with QB at VBN stayed open, so it read 0. Cause: the
   sweep started at 0 V and never reached the stable point at -100 mV. Fix: the
   sweep runs from -0.2 V to VDD + 50 mV.

Comparison written as a redirection
   A bench check wrote a file named after the threshold and compared nothing.
   Cause: in ngspice's control language ``>`` redirects output. Fix: the checks
   use ``gt`` and ``eq``, and ``floor(x + 0.5)`` in place of a rounding
   function, which the control language does not have.

CAL capacitance over budget through the steering switch
=======================================================

Cause
-----

With L = 0.15 µm steering switches the output node of the selected mirror followed CAL by 35%
through the switch's drain-induced barrier lowering. That node carries the mirror output drain of
up to 1000 µm width, so the replica added 108 fF to CAL and CAL came to 214 fF at typical against
the 200 fF budget.

Fix
---

The switches were lengthened to L = 0.25 µm, which cuts the coupling to 13%, and the junction
areas of the large mirror and source devices are now those of a folded layout. The replica adds
about 53 fF and CAL is about 165 fF at typical.

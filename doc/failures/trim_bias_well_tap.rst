P diffusion too far from a well tap
===================================

Cause
-----

After the trim biases' references grew, the pfet mirror pair of VBTB became two devices of 16
fingers of 10 × 2 µm, each a 37 µm island with a well tap column only at its ends. Magic's full
rules reported ten places where P diffusion lay more than 15 µm from an N tap (LU.3).

Fix
---

tools/draw_array.py draws each device of that pair in two islands of eight fingers with a tap
column between them, so no P diffusion is more than about 9 µm from a tap. DRC is clean again and
LVS joins the halves.

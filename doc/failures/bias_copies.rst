Full scale spread by shared mismatch draws
==========================================

Cause
-----

The reference diode (m = 123), the FS units and the pfet mirror of dalsine_bias were m copies,
which share one mismatch draw each. VBN spread by about 6% a sample, full scale moved from −13% to
+25% over 20 samples at typical, and cells and replica of different geometry followed VBN by
different amounts.

Fix
---

Every multiplied device of dalsine_bias is a multi-finger device, whose mismatch averages over its
area. The cells and the replica are built from one finger now, so they follow VBN together.

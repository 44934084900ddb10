Latch keeper fought the input gate
==================================

Cause
-----

The first capture latches of the comparator held their state with a weak inverter (W = 0.42 µm,
L = 1 µm) fighting the input transmission gate. The launch flip-flop of the cmp testbench used the
same structure. In 3 of 20 mismatch samples at typical the slave of that flip-flop settled at
0.77 V against its keeper, PRE never toggled, and the search ran off its range
(offset_na = 797 nA). The comparator latches had the same margin.

Fix
---

Every latch now closes its loop through a second transmission gate clocked opposite to the input
gate, so nothing fights the input while the latch is open. The same sample then gives 34 nA, and
20 samples at typical stay within 41 nA.

Replica switch-off disturbed VBN after READY
============================================

The step bench at the slow, cold corner settled in 2.81 ns, close to the 3 ns limit, with a tail near 0.47% of the step that drifted for tens of nanoseconds. VBN showed the cause: when CALEN fell with READY, the enable switches in the replica branches opened, the channels of the long replica sources (about 2000 um2 of gate on VBN) collapsed, and their charge pulled VBN down by 55 mV. The VBN diode restored it with a time constant of about 40 ns, so the array's current was still 1% low 140 ns after READY, when the bench's first step came, and the final value drifted under the measurement.

The logic now drops CALEN with the FS restore, eight CLK_CAL cycles (160 ns) before READY, so VBN has settled by the time WORD is accepted. The co-simulation tests expect CALEN low from the first restore cycle.

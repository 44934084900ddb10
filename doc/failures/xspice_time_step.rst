Co-simulation halved the time step
==================================

A step bench of 490 ns took about 9 minutes at typical. ngspice lowers the truncation-error tolerance trtol from 7 to 1 whenever XSPICE devices are present, and the d_cosim logic and its bridges are such devices. Over 150 ns of the step bench that gave 4336 accepted time points against 2656 with trtol at 7, and 132 s against 80 s.

The benches that carry the logic set ``.option xtrtol=7``, which keeps the analog tolerance at its usual value. The digital events are unaffected, since the bridges still place a breakpoint at every edge.

Output line stalled the transient
=================================

The first benches modelled the 50 ohm, 200 ps line of the output load with ngspice's lossless T element. With a print step of 0.25 ns the transient stopped at the first full-scale step with "timestep too small" on the output current probe, and it ran only with the step capped at 20 ps, which made a top run about five times longer.

The line is now five LC sections (2 nH and 0.8 pF each, 50 ohm and 200 ps in all) with 200 ohm across each inductor. The damping acts above 10 GHz and changes nothing below the Nyquist frequency. It is in benches/dalsine_load.inc.

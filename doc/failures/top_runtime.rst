Top bench over its time limit
=============================

The first top run at typical did not finish within its 45 minutes. A 300 ns piece of it showed 4074 accepted time points (13.6 a nanosecond) at about 32 ms each, which puts the whole 4.7 us run near 35 minutes of transient alone. With the sample clock held still the same piece needed 1641 points and 35 s instead of 129 s, so the 250 MHz clock, with the 48 retiming flip-flops it toggles, is most of the cost. The output line and the time-step limit were not: an ideal wire in place of the line saved 3%, and a 1 ns step limit 5%.

The top bench now stops the sample clock after 50 cycles and restarts it at 3301 ns, 170 ns before READY, so the CALMODE and READY synchronisers in the CLK domain still run on a live clock. With ideal supplies the clock has no path into CAL, so the search sees nothing different. The benches that carry the logic then used the KLU solver, which took a further 10% off, until KLU was found to corrupt the outputs of the co-simulation bridges once the time step grows; they now use the default solver. The top run at typical then took 21 minutes (signoff sim top, tt).

A quarter less CPU time
-----------------------

The top run was to lose a quarter of its CPU time with the rebuilt circuit. Run side by side on
this machine at tt (``signoff sim signoff/dalsine.toml top --corner tt``, four simulations sharing
eight cores), the circuit as first landed (schematic array, KLU, 4.7 µs) took 26.3 minutes and
45,817 time points, and the rebuilt one (extracted array, no KLU, 5.14 µs) 27.4 minutes and 36,857
points. The points fell by a fifth, but each cost 44.6 ms against 34.4 ms, so the CPU time did not
fall.

- Device evaluation is 68% of the time (matrix load 1,110 s of 1,632 s), at 4.9 Newton
  iterations an accepted point and 19% of points rejected. The circuit lost 19% of its devices, but
  the default solver in place of KLU and the extraction's 1,714 wiring capacitors made each
  iteration dearer.
- Two thirds of the points (24,500) fall in the last 1.4 µs, where the sample clock runs: about 73
  a sample, after the clock's two edges, the retiming pulse and the switches moving. The search's
  2.9 µs holds 9,400 and the reset 1,900.
- On the step bench at tt (extracted array, 490 ns with the sample clock running, 8,624 points in
  304 s), raising the Newton limit per point to 30 changed nothing, since the rejections come from
  the truncation error, Gear integration took 15% longer, and an absolute current tolerance of 0.1 nA saved 3%.
  A truncation-error tolerance of 14 or 25 instead of 7 saved 14% or 21%, but moved the far-end
  differential output by up to 11 or 19 mV on the edges (0.24 or 0.52 mV rms over the run, on a
  232 mV step), which is more than the tone's spurs can bear, so neither was taken. These runs
  used plain ngspice on the deck that signoff writes, all in the same way.

The cost of the top run lies in the sample clock's activity over the tone, which the row needs, and
in the device evaluations of every switch cell at each of those points. The ledger's quarter is
not held. In CI's run after the substep bench was rebuilt, the three top runs took 25.1 to 25.7
minutes of CPU each, against 31.6 to 36.2 in the CI runs before, since the machine carried less
load at the same time.

Three tenths less CPU time
--------------------------

The top run was next to cost at most 0.7 of the run of commit b022c8f, measured side by side, with
the same codes and an SFDR within 0.2 dB on the same circuit. Alone on one core each at tt
(``signoff sim signoff/dalsine.toml top --corner tt``), commit b022c8f's run took 486 s and 182,435
Newton iterations, and the circuit of commit 7bd4b8e 490 s and 182,995 iterations, 57.19 dB with
codes 8 8 9 7 8 8 8 8 8 8 8 8 8 9 8 8. Variants of the latter were then run at tt, eight simulations
sharing the machine, so their iterations are the measure of cost.

.. list-table::
   :header-rows: 1
   :widths: 44 14 14 28

   * - Variant
     - Iterations
     - SFDR (dB)
     - Codes
   * - sample clock restarted 44 ns before READY, first word 38 ns after it (kept)
     - 168,356
     - 57.21
     - the same
   * - and device bypass
     - 169,179
     - 57.27
     - cells 3 and 12 moved
   * - and truncation tolerance 10, 14, 20, 28 (xtrtol, which sets trtol with XSPICE devices)
     - 157,298 to 121,947
     - 57.33, 57.27, 56.83, 57.74
     - the same
   * - the same at 14, slow_cold and fast_hot, against CI's run of commit 3850bdc
     - 129,507, 138,946
     - 55.06 (56.07), 56.63 (57.10)
     - the same
   * - and Gear integration
     - stopped at 8.6 min, slower than the trapezoidal rule
     -
     -
   * - and xmu 0.45
     - 169,316
     - 57.37
     - the same
   * - and 200 ps sample clock edges
     - 176,842
     - 57.18
     - the same
   * - and the calibration clock stopped after READY
     - 167,955
     - 57.10
     - the same
   * - and the matched line as its 50 Ω input, the far end read 200 ps later
     - 167,784
     - 57.08
     - the same
   * - and an ideal lossless line
     - stopped with a time step too small at 4 ns
     -
     -
   * - and device bypass with reltol 3e-4
     - 253,553
     - 57.33
     - the same
   * - and device bypass with a voltage tolerance of 10 nV and a current tolerance of 10 fA
     - 174,018
     - 57.29
     - the same
   * - and a Newton limit of 20 a point
     - 169,179 (with bypass, as without)
     - 57.27
     - cells 3 and 12 moved

Device bypass took a third off the run by leaving unchanged devices unevaluated, but the search
then decided two cells differently, and with tolerances tight enough to keep the codes it saved
nothing. A looser truncation tolerance took up to a third off, but
moved the SFDR by up to 1 dB at slow_cold. The clock edges, the calibration clock and the output
line cost little. Only the restart of the sample clock was kept, 8% fewer iterations with the same
codes and 0.01 dB more, so the top run stays at about 0.92 of commit b022c8f's, against the ledger's
0.7.

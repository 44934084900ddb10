Output noise
============

The output noise of the DAC is an estimate. ngspice has no periodic noise analysis and its devices
make no noise in a transient run, so the noise bench holds the datapath at one static code and
takes the noise of the far-end differential output from ``.noise`` at that operating point. Every
figure on this page is such an estimate, from the schematic blocks with the drawn array's
extraction, at tt (1.8 V, 27 C).

Noise bench
-----------

benches/noise.sp is the noise bench of signoff/dalsine.toml. No row uses it, so ``signoff run``
does not run it. ``make noise`` runs it at the corner given by ``CORNER``, and ``--at code=N``
sets another static code.

The bench holds dalsine_datapath as the substep bench does: the bias block, the extracted array
with every trim at code 8, the 16 steering cells, the divider, and the replica and comparator with
CALEN, PRE, STB, CALSEL and REPSEL low, with the core's wire estimates. FS is 160 on the bias
block's pins. The static levels come from two bench sources through 50 ohm, and the decoded
inputs A, M and L from one source each, set from the bench parameter ``code`` as the logic would
register it. CKR is held high and CKRB low, so every retiming latch is open and its state is
defined by its input. Each output drives its own dalsine_load, the 1 pF pad, the near termination,
the line and the far termination.

All 16 cells are simulated with their switches, rather than one cell scaled, because the whole
run takes 14 s and because the cells on OUT and on OUTB differ in size and share the bias lines.
At the default code 128, cells 0 to 7 are on OUT and cell 8 is on MID with all 16 divider units on
OUTB, so every cell's current reaches the load through its own switches.

The deck takes the noise of v(FARN) − v(FARP) against the reference source IREF from 1 kHz to
125 MHz (the first Nyquist zone at 250 MS/s), 20 points a decade. ngspice's integrated output
noise over that band is ``noise_uv``, and a second analysis at 20.5 MHz alone gives
``density_nv``. The full-scale amplitude is half the difference between the DC levels of
v(FARN) − v(FARP) at codes 255 and 0, and ``snr_db`` is the rms of a sine of that amplitude over
``noise_uv``. The analysis runs without KLU, which breaks ``.noise``.

benches/noise_post.py reads the integrated noise of every device from the run folder and prints
its quadrature sum for each block (``noise_BLOCK_nv``). It fails when any noise generator is
negative or not a number, when any transistor model of the array or the bias block makes no noise
at all, or when the devices' sum differs from ngspice's total by more than 1%.

Figures
-------

From ``signoff sim signoff/dalsine.toml noise --corner tt``, and the same with ``--at code=255``.
The full-scale amplitude is 100.06 mV at the far end, the differential swing of 4 mA into 25 ohm a
side.

.. list-table:: Output noise estimate from .noise at a static code, tt, 1 kHz to 125 MHz
   :header-rows: 1

   * - Figure
     - Code 128
     - Code 255
   * - Integrated noise, ``noise_uv`` (µV rms)
     - 13.94
     - 40.72
   * - SNR of a full-scale sine, ``snr_db`` (dB)
     - 74.1
     - 64.8
   * - Density at 20.5 MHz, ``density_nv`` (nV/√Hz)
     - 1.309
     - 3.026

.. list-table:: Integrated noise by block (µV rms)
   :header-rows: 1

   * - Block
     - Code 128
     - Code 255
   * - Array
     - 10.07
     - 11.26
   * - Terminations and line
     - 9.63
     - 9.63
   * - Bias
     - 0.035
     - 37.89
   * - Replica (idle)
     - 0.006
     - 1.41
   * - Divider
     - 0.157
     - 0.646
   * - Steering cells
     - 0.224
     - 0.266
   * - Comparator (idle)
     - under 0.001
     - under 0.001

At code 128 the array and the terminations set the noise. Most of the array's share comes from
the cells' 2 µm long sources, and 3.1 µV of it is flicker noise. The bias block's noise reaches
cells on both outputs alike, so at mid-scale it cancels in the differential output. At code 255
every cell but part of cell 15 is on OUT, the bias noise no longer cancels, and it sets the total,
22.5 µV of its 37.9 µV being flicker noise. A full-scale tone passes through every code, so its
noise lies between the two columns.

At 20.5 MHz the density at code 128 is 154.7 dB below the full-scale sine's rms in 1 Hz.

The terminations' share agrees with a hand figure. Each far-end node sees 25 ohm at low frequency,
so the four resistors give 0.91 nV/√Hz differentially, or 10.2 µV over 125 MHz, and the pad and
the line take a little off the top of the band.

All 1,156 devices were read. Every transistor model in the array and the bias block (nfet_01v8
and pfet_01v8) makes noise, and so do the divider's nfet_01v8_lvt switches. No generator was
negative or not a number. The design holds no g5v0d10v5 device, whose thermal noise the kit gives
as negative when it is fully on. The only silent device in the array is its dummy fingers, whose
terminals all sit on VSS.

What the estimate leaves out
----------------------------

- Switching noise: the charge that every code change puts on X, MID and the outputs, and the
  glitches of the segment crossings.
- Clock jitter of CLK and of the retiming pulse, whose error grows with the output frequency.
- Noise that is periodic or folded by the clock, such as the cyclostationary noise of the
  switches and latches.
- The comparator and the replica while they calibrate. Both are idle here.
- The noise of the reference current, of the supply and of the logic, since IREF and VDD are ideal
  bench sources.
- Other corners, mismatch, FS codes other than 160, and flicker noise below 1 kHz.

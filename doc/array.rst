Array layout
============

dalsine_array is drawn by tools/draw_array.py with the klayout.db module, and ``make layout`` writes
build/layout/dalsine_array.gds. The script reads every cell's nf, wf, nt and wt and every trim-bias
device from spice/dalsine_array.spice, so the layout follows the schematic without a second table.

.. image:: array_layout.png

The picture shows diffusion, poly, the well, met3 and met4 (``make layout_plot``, from the same GDS).

Floorplan
---------

Every device is a multi-finger island with its gates joined by a poly bar below the diffusion. The
islands sit in rows, and each row carries one met2 track for every net it holds. Each source and
drain strip rises on met1 to its own track, and each island's gate rises beside it. The tracks run
into a spine of vertical met3 lines in the middle of the block, and a via onto a line is the only
connection between rows. Every row also has a tap strip along its top edge, reached by the li of each
grounded strip, so that no n diffusion is more than a few microns from a substrate tap.

From the bottom up the block holds:

- the trim-bias devices, with the pfet mirrors in their own well,
- the source array, 32 rows and a row of dummy fingers above and below it,
- a block of rows for each pair of cells k and 15 − k (trim fingers, the four switches, the cascode),
  mirrored about the spine.

Cell k's source fingers are split into four equal quarters at (−x, y), (x, y), (−x, −y) and
(x, −y) about the array's centre, and each quarter is centred on its row, so all 16 cells share one
centroid. The script stops if any cell's centroid moves off the array's by more than the 5 nm grid.
Every quarter has a dummy finger at each end. VBN runs on the centre line of the spine, and VBC and
the ground lines (3 µm wide) sit in mirrored pairs on either side of it.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Layer
     - Where
   * - X0 to X15
     - met4
     - top edge, cells 0 to 7 on the left and 8 to 15 on the right
   * - TRIM0 to TRIM63
     - met2
     - left edge for cells 0 to 7, right edge for cells 8 to 15, at the cell's switch row
   * - VBN, VBC, VSS
     - met3
     - lines of the spine
   * - VDD
     - met2
     - left edge, at the pfet row

The block measures 192.8 × 450.9 µm (86,938 µm² as signoff reports it).

Sizes
-----

Finger widths are drawn on the kit's 5 nm grid, so a width of the schematic that is off the grid is
rounded to the nearest grid point. The largest change is 0.13% (wf = 1.533 µm drawn as 1.535 µm),
and xtdb's 1.597 µm fingers are drawn at 1.595 µm. LVS compares sizes within 1%. Trim devices of
more fingers than a row holds are split into islands on consecutive rows, which LVS merges back
into one device.

Extraction
----------

Magic extracts one transistor for every finger. The extracted dalsine_array holds 4,129
transistors (216 of them dummies with every terminal on VSS) and 1,729 wiring capacitors, where the
schematic holds 171 devices. LVS merges the parallel fingers and matches the 171.

This count dominates the cost of any bench that holds the extracted array. One run of the shape
bench on Magic's netlist took 7.5 to 9 minutes of CPU and 4.2 GB of memory at tt, with or without
mismatch, against 1.8 s and 0.24 GB for the same netlist with the parallel fingers of each device
merged into one device of nf fingers and every capacitor kept.

The kit's models also treat a lone finger differently from a finger of an nf device. At tt, eight
nfet_01v8 of 1.6 × 2 µm at VGS = 0.75 V and VDS = 0.5 V sink 26.96 µA together, against
30.50 µA for one device of w = 12.8 µm and nf = 8 (−11.6%). Magic's netlist of the array therefore
sinks 11.6% less than the schematic on the same VBN, while the schematic's VBN diode and replica
are nf devices.

.. list-table:: Checks, ``signoff run signoff/dalsine_array.toml``
   :header-rows: 1

   * - Check
     - State
     - Wall time
   * - DRC (KLayout deck and Magic)
     - no violation
     - 14 to 24 s
   * - LVS
     - 171 devices and 84 ports match
     - 12 to 16 s
   * - Extraction (``signoff extract``)
     - 4,129 transistors, 10.1 pF of wiring
     - 11 s

Shape bench
-----------

benches/shape.sp feeds VBN and VBC from dalsine_bias at FS 160 with IREF = 100 µA, sets every trim
to code 8 and takes each cell's current through a CAL switch of its steering cell's size into the
VPRE level. It prints error_pct, the worst of |(I_k / ΣI) / Δk − 1| over the 16 cells in percent,
with each cell's error and its trim step (code 9 against code 8, in percent of the cell's current).

The row was not run through signoff, because its 20 samples at once exceed the machine's memory on
Magic's netlist (design note "Extracted array too large to simulate"). The figures below come from
ngspice runs of the deck that ``signoff sim signoff/dalsine_array.toml shape --corner tt`` writes,
with benches/shape.sp as it stands, at tt (1.8 V, 27 C). The merged netlist is Magic's with the
parallel fingers joined by a scratch step that is not part of the project.

.. list-table:: Shape bench at tt, extracted layout
   :header-rows: 1

   * - Netlist
     - Mismatch
     - error_pct
     - ΣI (µA)
     - Trim step (% of the cell)
   * - Magic's, one transistor a finger
     - none
     - 0.72 (cells 3 and 12)
     - 3544
     - 1.07 to 1.09
   * - Magic's, one transistor a finger
     - seed 1
     - 1.42
     - 3296
     -
   * - fingers merged
     - none
     - 0.64 (cells 3 and 12)
     - 4009
     - 1.06 to 1.09
   * - fingers merged
     - seeds 1 to 20
     - 0.71 to 2.06 (seed 7)
     - 3480 to 5016
     -

The limit is 4%. ΣI spreads by −13% to +25% over the 20 samples because dalsine_bias's reference
diode and FS units are m copies, which share one mismatch draw each.

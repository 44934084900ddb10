Current cells and bias
======================

The sixteen current cells of dalsine_array are built from one source finger, an nfet_01v8 of
1.6 × 2 µm, and one cascode finger, an nfet_01v8 of 1 × 0.5 µm, with one cascode finger for every
source finger. The finger count sets the step and the finger width, within 2.5% of 1.6 µm, trims
the ratio. The bias diode in dalsine_bias, the trim biases and every replica branch are made of the
same fingers, so cells, trims and replica move together over process, supply and temperature. A
cell's source sits at the same voltage as every other source because every cascode runs at the
same current a finger.

The kit's models are binned on a device's total width (bins at 1 to 3, 3 to 5, 5 to 7 and 7 to
1010 µm), and within a bin on the finger width. Two devices track over the corners only when both
their total widths lie in one bin and their fingers have the same width: with one finger width a
device of 8 µm stayed within 0.2% of one of 12.8 µm from tt to ss and ff at 0 and 85 C, while a
single 7.2 µm finger moved 2.5% against it and a 1.6 µm device 5%. Every device that carries a
ratio is therefore at least five fingers wide. The 5 to 7 µm bin also fails at L = 2 µm (a
negative Pclm), which no device here uses.

.. list-table:: Ports of dalsine_array
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - VDD feeds the trim biases only
   * - VBN
     - input
     - gate of every source finger, from dalsine_bias
   * - VBC
     - input
     - gate of every cascode finger, from dalsine_bias
   * - TRIM0 to TRIM63
     - input
     - trim code of cell i on TRIM4i (LSB) to TRIM4i+3
   * - X0 to X15
     - output
     - cascode drains, to the steering cells

Cells
-----

Cell k carries its step Δk = (cos(kπ/16) − cos((k+1)π/16)) / 2 × I_FS at trim code 8, from
38.4 µA to 390.2 µA at 4 mA. The source gives about 91.4% of the step and the trim the rest, so
the 4-bit binary trim reaches from about 91% (code 0) to 108% (code 15) of the step. Cells k and
15 − k are equal.

.. list-table:: Cell sizes, cells 0 to 7 (cells 8 to 15 mirror them)
   :header-rows: 1

   * - Cell
     - Step (µA)
     - Source fingers × width (µm)
     - Trim LSB fingers × width (µm)
     - Trim bias
   * - 0
     - 38.4
     - 8 × 1.600
     - 5 × 1.610
     - VBTA
   * - 1
     - 113.8
     - 24 × 1.578
     - 15 × 1.590
     - VBTA
   * - 2
     - 184.8
     - 40 × 1.533
     - 5 × 1.573
     - VBTB
   * - 3
     - 248.7
     - 52 × 1.604
     - 7 × 1.517
     - VBTB
   * - 4
     - 303.1
     - 64 × 1.575
     - 8 × 1.616
     - VBTB
   * - 5
     - 345.8
     - 72 × 1.600
     - 9 × 1.642
     - VBTB
   * - 6
     - 375.2
     - 80 × 1.558
     - 10 × 1.600
     - VBTB
   * - 7
     - 390.2
     - 80 × 1.627
     - 10 × 1.669
     - VBTB

Trim bit b of a cell is 2^b times its LSB fingers on a trim bias, switched onto the cell's source
node by an nfet of 0.42 × 0.15 µm (bit 3 of the large cells up to 1.4 µm wide, which holds the
drop under 20 mV at 33 µA). The trim fingers are 1.6 × 0.6 µm (Trim biases), and the trim step is
about 1.07% of the cell's own current at typical.

Trim biases
-----------

Each trim bias is a unit-count mirror. VBTB comes from twenty source fingers on VBN under twenty
cascode fingers (88 µA), mirrored 1:1 by a pfet pair of 160 × 2 µm (0.55 µA/µm, which keeps the
mirror's gate about 1 V below VDD at ss and 0 C) into a diode of 212 trim fingers, so a trim finger
on VBTB carries 1/10.58 of a source finger's current. VBTA comes from fifty trim fingers on VBTB,
mirrored 1:1 into a diode of 250 trim fingers, so a finger on VBTA carries 1/52.9 of a source
finger's. Cells 0, 1, 14 and 15 take VBTA, so that even their smallest bit is five fingers wide.

A trim finger is 1.6 × 0.6 µm. It only has to match the other trim fingers and the diode of its
bias, because the trim current is set by finger counts and the reference, not by the finger's
gate voltage, and the short finger puts a third of a source finger's gate on the bias. The large
references let both biases settle within about 100 ns of VBN.

Bias diode
----------

The VBN diode in dalsine_bias is 28 source fingers of 1.627 µm under 28 cascode fingers, so it
runs at the cells' current a finger (4.4 µA) from the 125 µA that the FS-weighted mirror gives at
FS = 160, and the source fingers of the cells, of the trim references and of the replica branches
see the diode's drain voltage. The mirrors of the bias block are multi-finger devices, so their
mismatch averages over their area instead of one draw being shared by m copies.

Start-up
--------

VBN carries the gates of 840 cell fingers, the replica's 554 source fingers and the bias diode,
about 40 pF, which the 125 µA of the VBN diode charges. After the logic first applies FS = 160 and
CALEN, with the replica enabled, every cell's current is within 0.1% of its final value after
0.48 µs at ss, 1.62 V, 0 C and within 0.2% after 0.3 µs at tt and ff, 1.98 V, 85 C (a 3 µs transient
of bias, array and replica, cells into 0.8 V). The replica's mirrors start in the same time. RST_N
must therefore stay low for at least 0.5 µs after power-up and before every calibration, and the
top bench holds it for 0.5 µs. The search then starts 16 CLK_CAL cycles after RST_N rises.

Layout
------
dalsine_array is drawn by tools/draw_array.py with the klayout.db module, and ``make layout`` writes
build/layout/dalsine_array.gds. The script reads every cell's nf, wf, nt and wt and every trim-bias
device from spice/dalsine_array.spice, so the layout follows the schematic without a second table.

.. image:: array_layout.png

The picture shows diffusion, poly, the well, met3 and met4 (``make layout_plot``, from the same GDS).

Floorplan
~~~~~~~~~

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

The block measures 192.8 × 352.8 µm (68,024 µm² as signoff reports it).

Sizes
~~~~~

Finger widths are drawn on the kit's 5 nm grid, so a width of the schematic that is off the grid is
rounded to the nearest grid point. The largest change is 0.13% (wf = 1.533 µm drawn as 1.535 µm),
and xtdb's 1.597 µm fingers are drawn at 1.595 µm. LVS compares sizes within 1%. Trim devices of
more fingers than a row holds are split into islands on consecutive rows, which LVS merges back
into one device.

Extraction
~~~~~~~~~~

Magic extracts one transistor for every finger: 4,624 transistors (216 of them dummies with every
terminal on VSS) and 1,714 wiring capacitors (8.7 pF), where the schematic holds 171 devices. LVS
merges the parallel fingers and matches the 171. The benches do not simulate that netlist. The
kit's models bin on a device's total width, so a lone 1.6 µm finger is simulated in the 1 to 3 µm
bin and carries 11.6% less than the same finger inside the nf device of the schematic (eight
1.6 × 2 µm fingers at VGS = 0.75 V and VDS = 0.5 V sink 26.96 µA apart and 30.50 µA as one device of
nf = 8, at tt), while the bias diode and the replica stay nf devices of the schematic. One shape run
on Magic's netlist of the first drawing (4,129 transistors) also took 9 minutes of CPU and 4.2 GB
(design note "Extracted array too large to simulate").

``make layout`` therefore extracts the drawn array with ``signoff extract`` through
tools/array_extract.toml and joins the fingers of each drawn device again with
tools/join_fingers.py: fingers with the same model, gate, bulk, pair of diffusion nets, width and
length become one device of nf fingers, whose junction areas and perimeters are the sums of the
fingers', and every wiring capacitor is kept. The result, build/layout/dalsine_array_joined.spice
(172 devices, the 216 dummies joined into one that carries no current), is the extracted netlist
that signoff/dalsine_array.toml names, so LVS holds it against the schematic, and the layout key of
dalsine_array in signoff/dalsine.toml makes every bench that holds the array simulate it.

.. list-table:: Checks, ``signoff run signoff/dalsine_array.toml``
   :header-rows: 1

   * - Check
     - State
     - Wall time
   * - DRC (KLayout deck and Magic)
     - no violation
     - 10 to 24 s
   * - LVS
     - 171 devices and 84 ports match
     - 7 to 16 s
   * - Extraction (``signoff extract``)
     - 4,624 transistors, 8.7 pF of wiring
     - 11 s

Shape bench
~~~~~~~~~~~

benches/shape.sp feeds VBN and VBC from dalsine_bias at FS 160 with IREF = 100 µA, sets every trim
to code 8 and takes each cell's current through a CAL switch of its steering cell's size into the
VPRE level. It prints error_pct, the worst of |(I_k / ΣI) / Δk − 1| over the 16 cells in percent,
with each cell's error and its trim step (code 9 against code 8, in percent of the cell's current).

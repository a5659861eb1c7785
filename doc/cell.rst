Bit cell
========

The array is built from one 6T cell, ``bitcell`` in spice/bitcell.sp. It is written as two instances of ``bitcell_half``, each a storage inverter with its access device, so that the cell bench can break the loop while the array, the extraction and the macro's benches use the cell unchanged. Every device is its own instance and takes its own mismatch draw.

.. list-table::
   :header-rows: 1

   * - Device
     - W/L (um)
     - Sized for
   * - pull-down NMOS
     - 0.30/0.13
     - cell ratio 1.5 against the access device, for read stability at fs
   * - pull-up PMOS
     - 0.15/0.13
     - minimum, so the access device wins a write at sf, 1.08 V, -40 C
   * - access NMOS
     - 0.20/0.13
     - about 40 uA of read current at tt

Cell bench
----------

bench/cell.sp drives every word line from an sg13g2_inv_4 with 10 fF of wire load, as the strike bench does. It measures three cases, each on its own cell.

The read static noise margin comes from the butterfly curves of two half-cells with the word line high and both bit lines held at VDD. One DC sweep drives both inverter inputs, and the deck writes each half's transfer curve with wrdata. scripts/snm.tcl places the two curves in the plane of Q and QB and finds the largest square in each lobe, whose opposite corners lie on the two curves along one line of slope 1. The figure is the side of the smaller square. The script fails, and prints no figure, on a missing file, a garbled line, a curve of fewer than 20 points, a curve that does not fall as its input rises, or curves that do not form two lobes.

The write margin is the bit-line voltage at which a cell flips with the word line high and the other bit line at VDD. One DC sweep starts from a stored 1, lowers BL to 0, raises it again, and then lowers BLB to write the 1 back. Each point starts from the last one, so the sweep follows the stored state up to the flip, and the figure is the lower of the two sides. The bit lines are held by the bench's sources, because the margin is defined at the cell's own bit line.

The read disturb reads a stored 0 with the word line high for 2.0 ns, the longest high phase, while both bit lines float after the precharge cell has charged them to VDD. Each bit line carries 13 fF of cparasitic: the 10 fF wire load of the strike bench and 3 fF for the drains of the column's 15 idle access devices (2.7 fF in an AC run of 15 schematic cells on one bit line at tt, from a probe deck that is not kept). The bench prints whether the cell flipped and the least separation of Q and QB while the word line is high.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - read_snm_mv
     - side of the largest square in the smaller lobe of the butterfly
   * - write_margin_mv
     - bit-line voltage at the flip, lower of the BL and BLB sides
   * - read_disturb_flips
     - 1 if the read cell holds the opposite value 1.7 ns after the word line falls
   * - read_disturb_least_mv
     - least QB minus Q while the word line is above VDD/2
   * - read_disturb_wl_ns
     - word-line time above VDD/2

Rows
----

The rows are the project's own, in signoff/vouchram.toml. Each sample draws every device of the cells afresh with a fixed seed. A margin row is judged on the mean less three sigma of its samples, and the read-disturb row on every sample.

.. list-table::
   :header-rows: 1

   * - Row
     - Figure
     - Corners
     - Samples
     - Limit
   * - read_snm
     - read_snm_mv, mean less three sigma
     - fs_1p32V_125C, ff_1p32V_m40C
     - 25
     - at least 100 mV
   * - write_margin
     - write_margin_mv, mean less three sigma
     - sf_1p08V_m40C, ss_1p08V_125C
     - 25
     - at least 100 mV
   * - read_disturb
     - read_disturb_flips, every sample
     - fs_1p32V_125C
     - 25
     - 0

The read margin is least with fast NMOS against slow PMOS at the high supply, and the write margin with slow NMOS against fast PMOS at the low supply. Each corner pair covers both ends of the temperature range. The read-disturb row shares the runs of read_snm at fs.

Results
-------

Every figure below comes from the schematic cell. The nominal and 100-sample figures come from one run of ``make cell-mismatch JOBS=2`` at commit 869c375. The 25-sample figures come from ``signoff sim -j 2 signoff/vouchram.toml cell`` on the same tree, which runs the rows as CI does. Its samples are the first 25 of the 100.

.. list-table::
   :header-rows: 1

   * - Figure (mV)
     - Corner
     - Nominal
     - Least of 25
     - Mean less 3 sigma, 25
     - Least of 100
     - Mean less 3 sigma, 100
   * - read_snm_mv
     - fs_1p32V_125C
     - 183.1
     - 156.0
     - 135.3
     - 141.0
     - 135.3
   * - read_snm_mv
     - ff_1p32V_m40C
     - 245.9
     - 219.6
     - 197.2
     - 198.7
     - 196.9
   * - write_margin_mv
     - sf_1p08V_m40C
     - 238.3
     - 162.7
     - 151.8
     - 162.7
     - 162.6
   * - write_margin_mv
     - ss_1p08V_125C
     - 331.1
     - 254.5
     - 243.0
     - 254.5
     - 256.2

The read-disturb case flipped no cell, nominal or in any of the 100 samples at fs_1p32V_125C. The least separation of Q and QB while the word line was high was 1,119.8 mV nominal and 1,093.3 mV over the 100 samples, so the floating bit line disturbs the cell far less than the bit lines held at VDD of the noise-margin case.

The sigma of the 25 samples is larger than that of the 100 for the write margin (24.6 mV against 22.2 mV at sf), so the rows' figure lies below the 100-sample one there. At tt_1p20V_27C the nominal cell gives a read margin of 234.8 mV and a write margin of 377.6 mV (signoff sim of the cell bench at commit a9e6753).

Run time
--------

One run of the cell bench takes about 2.0 core-seconds under signoff, most of it in the two DC sweeps. The three rows make 100 runs, which took 201 core-seconds (3.4 core-minutes, 103 s on two cores) on a machine shared with other simulations. ``make cell-mismatch`` makes 404 runs and took 788 core-seconds (6.8 minutes on two cores).

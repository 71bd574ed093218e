Central cells
=============

The mixer's IIP2 rests on two matched structures. The PMOS mirrors inject N
times the auxiliary current into nodes A and B, and a mismatch of M3a against
M4a turns common-mode IM2 into a differential output. The switching quad's
mismatch lets IM2 leak to the output. We draw both as cells of their own, from
one sizing record that feeds the tiler and the netlister alike.

Sizes
-----

The sizes come from the sizing record that ``diode-mirror-sizer size`` writes
(Operating point sizer), and the table gives the record of this commit. Every
finger is one gate of the kit's device, and the LVS netlist has one instance
for each finger.

.. list-table::
   :header-rows: 1

   * - Device
     - Kind
     - Fingers
     - W (um)
     - L (um)
     - Drain
     - Gate
     - Source
   * - M3a
     - pfet_01v8
     - 16
     - 1
     - 0.15
     - A
     - D
     - VDD
   * - M4a
     - pfet_01v8
     - 16
     - 1
     - 0.15
     - B
     - C
     - VDD
   * - M5a
     - pfet_01v8
     - 2
     - 1
     - 0.15
     - D
     - D
     - VDD
   * - M6a
     - pfet_01v8
     - 2
     - 1
     - 0.15
     - C
     - C
     - VDD
   * - M3
     - nfet_01v8
     - 6
     - 2
     - 0.15
     - OUTP
     - LOP
     - A
   * - M4
     - nfet_01v8
     - 6
     - 2
     - 0.15
     - OUTN
     - LON
     - A
   * - M5
     - nfet_01v8
     - 6
     - 2
     - 0.15
     - OUTP
     - LON
     - B
   * - M6
     - nfet_01v8
     - 6
     - 2
     - 0.15
     - OUTN
     - LOP
     - B

The drawn mirror ratio is fingers(M3a) / fingers(M5a) = 8.

Rows
----

Both cells are built from rows. A row is one strip of diffusion with a
contacted gate every 0.43 um, so neighbouring fingers share their source or
drain. A dummy finger closes each end of the strip. Its gate and both of its
diffusions sit on the net of the end region, so it carries no current and LVS
drops it as shorted.

- The gates of one net are joined by a poly bar above the strip and those of
  the other net by a bar below it. Each bar is contacted over every one of its
  gates and leaves the row at the end whose finger it owns.
- Every inner source and drain has a met1 strip that crosses the row. Each
  net of the row has one met2 track across the strips, with a via where the
  strip's net matches.
- The tracks end on met3 straps left of the rows, one strap for each port.
  The straps run up past the guard ring, and each port is a labelled met3 pin
  at its top.

Mirror array
------------

The four PMOS devices share one n-well, with an n-tap guard ring on VDD around
them. Every device is split evenly between the lower two rows and the upper
two, and the upper rows repeat the lower ones turned by half a turn. Each
device's centroid is therefore the array's centre, and M3a shares it with M4a
as M5a does with M6a. A device with an odd finger count in the lower half
takes one lone finger at a row end, where its drain ends the strip. Pairs of
fingers around a shared drain fill the rest, M3a and M4a alternating.

For the sizes above the rows read, from the bottom, with a bar between a lone
finger and the pairs, each name standing for a pair:

.. code-block:: text

   M5a | M3a M3a M4a M4a
   M6a | M3a M4a M4a M3a
         M3a M4a M4a M3a | M6a
         M4a M4a M3a M3a | M5a

The gates on C (M4a and M6a) take the upper bar and those on D (M3a and M5a)
the lower one.

Switching quad
--------------

M3, M5, M6 and M4 follow each other along the strip, so the regions run A,
OUTP, B, OUTN, A and none is left unshared. LOP takes the upper bar and LON
the lower one. The second row runs the other way, which puts the centroids of
all four devices on the same point. A p-tap guard ring on VSS surrounds the
two rows.

Results
-------

From ``signoff run signoff/mixer.toml`` on this commit:

.. list-table::
   :header-rows: 1

   * - Cell
     - drc
     - lvs
     - pex
     - Area (um2)
   * - mirror_array
     - pass
     - pass
     - pass
     - 153.61
   * - switching_quad
     - pass
     - pass
     - pass
     - 138.86

signoff ran no antenna rules, and it judges density only on the finished
tile. Two planted faults guard the cells in every run. One drops a pair of
M3a fingers from the tiler, the other leaves out the via of one OUTP drain,
and lvs fails on each.

Spacings of our own
-------------------

A few spacings are not rules of the kit but our choice, and none was tuned to
pass DRC. Rows stand 0.4 um apart, the straps 0.7 um left of the rows, and
the guard ring 0.6 um clear of everything it surrounds. The ring's tap is
0.41 um wide, which gives its contacts the kit's 0.12 um enclosure on every
side. The ring's contacts are centred on the 5 nm grid, after the first
drawing put them off it.

Known limits
------------

- The A, B and LO connections reach the ports through met2 tracks and met3
  straps several microns long. That suits LVS of the cells, and the tile will
  route these nodes directly.
- The gate bars are poly strapped with li1 and contacted over every
  gate. Their resistance is not yet in a bench.
- A row that ends in a drain gives that drain's net the dummy's outer
  diffusion as well. In the mirror array that adds junction capacitance to
  C and D, where C_N will connect, and to A and B.
- The switching quad's LO nets couple unequally into A, B and the outputs.
  In the tile the LO then mixes with itself, and the drawn quad leaves the
  tile under the IIP2 row even without mismatch.

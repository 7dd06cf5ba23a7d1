====================
mako-tiles gm array
====================

1. The array
============

hr_gm_array recombines the baseband phases of the I channel with three groups of gm_unit cells in the ratio
12 : 17 : 12, which stands for 1 : sqrt(2) : 1 (17/12 is 0.17 % above sqrt(2)). Group A takes bb1 and bb5,
group B bb0 and bb4, group C bb7 and bb3, and every drain sums onto outp and outn. The sizer's site map places
the 41 units on a 9 x 5 grid with 4 inner dummies and rings it with 32 edge dummies, 11 x 7 sites in all. Group
B holds the centre site, and every group is point-symmetric about it. The tiler draws the array from that map,
so the netlist, the GDS and the check below read one plan.

The picture below shows the drawn array (run A-1). Blue sites are group A, orange group B, green group C and
grey the dummies. The hatched rows are the Metal4 buses and the violet columns the Metal5 spines. It was made
by ``make picture`` (doc/array_picture.py in KLayout), which reads the built GDS and sizing.json.

.. image:: array.png
   :width: 240

2. Sites and wiring
===================

A unit site is a gm_unit, the pmos differential pair on its own pmos tail, 8.4 um wide and 37.57 um tall. A
dummy site is a gm_dummy, drawn from the same leaves with gate, source, drain and tail on vdd inside the cell,
so every dummy device has its four terminals on one net. It draws no current, and the reducer and both LVS
tools see a shorted device. The sites abut side by side. Rows stand 0.83 um apart (a pitch of 38.4 um),
because each site's ports are full-height Metal3 straps, and abutted rows would join the gate nets of the units
above one another. The gap also keeps the rows' wells 0.62 um apart (NW.b). The outline is 92.4 x 267.97 um.

Each row carries one Metal4 bus for every net that it joins, 1.0 um wide on a 3.2 um pitch from 3.0 um above
the row's foot. Inner rows carry all ten nets and the two edge rows vdd alone. A Via3 joins each port strap of a
unit to the bus of its net, and each of a dummy's eight straps to vdd. The Metal5 spines run the full height
over the two edge columns and join every bus of their net through a Via4. They carry the pins, which the table
below lists with their x from the array's left side.

.. list-table::
   :header-rows: 1
   :widths: 20 20 30 30

   * - Pin
     - Side
     - Spine x (um)
     - Bus above a row's foot (um)
   * - bb0
     - left
     - 0.35 to 1.05
     - 9.4
   * - bb1
     - left
     - 1.75 to 2.45
     - 15.8
   * - bb3
     - left
     - 3.15 to 3.85
     - 25.4
   * - bb4
     - left
     - 4.55 to 5.25
     - 12.6
   * - bb5
     - left
     - 5.95 to 6.65
     - 19.0
   * - bb7
     - left
     - 7.35 to 8.05
     - 22.2
   * - outp
     - right
     - 84.35 to 85.05
     - 28.6
   * - outn
     - right
     - 85.75 to 86.45
     - 31.8
   * - vb
     - right
     - 87.15 to 87.85
     - 6.2
   * - vdd
     - right
     - 88.55 to 89.25
     - 3.0

The wiring capacitance of each net in the reduced netlist is given below (run A-2). Each bb net carries 330 to
470 fF against a sample capacitor of 20 pF, so the spread between the paths is under 0.7 % of their
capacitance.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Net
     - Wiring (fF)
     - Net
     - Wiring (fF)
   * - bb0
     - 414.7
     - bb5
     - 364.2
   * - bb1
     - 339.0
     - bb7
     - 327.4
   * - bb3
     - 364.9
     - outp
     - 654.5
   * - bb4
     - 466.4
     - outn
     - 853.8
   * - vb
     - 958.3
     - vdd
     - 1431.4

3. Common centroid
==================

checks/centroid.py reads the built GDS with KLayout. It finds the sites as the references to gm_unit and
gm_dummy in the array's top cell and places them on the grid. It reads each unit's group from the top-level
nets that its inp and inn straps reach. It fails when a group's centroid or the centroid of all sites lies more
than 5 nm from the centre of the sites' bounding box, when a unit lacks a site on any side, or when a group's
count or the site count differs from the site map. ``make centroid`` runs it on the built array, and the table
below gives what it printed (run A-3).

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Group
     - Units
     - dx (nm)
     - dy (nm)
   * - A
     - 12
     - 0.0
     - 0.0
   * - B
     - 17
     - 0.0
     - 0.0
   * - C
     - 12
     - 0.0
     - 0.0
   * - all sites
     - 77
     - 0.0
     - 0.0

The check's tests run it on small arrays that tests/cases/centroid/make_cases.py draws from the 5 x 5 case
map at test time. The clean case passes. Each group moved by one site fails, as do a removed edge dummy, a unit
on a wrong pair of nets and counts that differ from the map. A unit nudged so that its group's centroid lies
6 nm off fails, and 4 nm off passes. The same check reads a p+ substrate-tap ring with ``--ring``. Its cases
(a closed ring on vss passes; a gap, another net or a cell outside the ring fails) stand ready for rx_i, whose
switch bank the ring will surround.

The fault dummy_removed plants a patch that drops the edge dummy left of the centre row from the site map and
takes out the map's own neighbour and grid rules, so that the hole reaches the GDS. signoff's faults check
remakes the array in the fault's copy and runs ``make centroid`` there (run A-4). The check printed that the
array has 76 sites where the map has 77, that unit (1, 3) has no site on its left, and that the centroid of
all sites lies 552.6 nm from the centre (five columns of 8.4 um over 76 sites). LVS alone would not see the
hole, since both tools drop shorted dummies.

4. Sign-off and reduction
=========================

hr_gm_array is signed off with the other drawn cells on its reduced netlist. The table below gives signoff's
drawn checks on it (run A-2).

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Check
     - Result
   * - drc
     - no violation in the kit's KLayout deck
   * - lvs
     - 231 devices and 10 ports match
   * - pex
     - 3,599 fF of wiring
   * - lef
     - 10 pins on Metal5, no metal outside a PIN or OBS, 92.4 by 267.97 um

The kit's KLayout LVS deck (``make lvs``) also matches hr_gm_array against build/netlist/hr_gm_array.spice. It
compares gm_unit and gm_dummy as subcircuits and matched gm_dummy's devices on both sides, so the schematic
keeps the dummies as they are drawn.

Magic extracts one device for every finger, and ``mako reduce`` merges the fingers of each device and drops
the devices whose four terminals are one net. The table below gives the devices before and after (run A-2).

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Netlist
     - MOS devices
     - Note
   * - Magic's extraction
     - 1,309
     - 17 a site over 77 sites
   * - reduced
     - 123
     - 3 a unit; the 612 dummy fingers dropped
   * - wiring capacitors
     - 500
     - 3,599.132 fF before and after

hr_gm_array.spice defines gm_unit and gm_dummy before the array, so it stands alone, and rx_i's schematic calls
the array from it.

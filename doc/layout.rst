=========================
Layout of the array tiles
=========================

1. Leaf tiles
=============

An array cell is a column of leaf tiles. Each leaf holds one SG13_dev PCell device (nmos, pmos, ptap1, ntap1,
cmim or rppd) and the local wiring that brings its terminals up to port bars, on Metal2 for every kind but
cmim, whose bars are on Metal4. The leaf generator in
leaf/leaves.py runs inside KLayout, with KLAYOUT_PATH set to the klayout folder of the kit, as
``klayout -zz -r leaf/leaves.py -rd sizing=FILE -rd out=DIR``. For each entry of ``leaves`` in the sizing it
writes NAME.gds, which holds one flat top cell NAME, and NAME.ports.json. The whole input is checked and every
leaf is built in memory before the first file is written, so a bad input writes nothing.

1.1 Leaf box
------------

Lengths are in um on a 5 nm grid, with the origin at the lower-left corner of the leaf box. The box width is
the larger of ``width_um`` and the width the device needs, rounded up to ``track_pitch_um``. A MOS leaf needs
its Activ width plus 0.31 um on each side, where the Activ is 0.30 + ng (0.38 + L) um wide. A tap leaf needs
1.62 um, and an rppd leaf its w plus 1.02 um. The Activ of a MOS leaf, the MIM of a cmim leaf and the body of
an rppd leaf are centered across the box. A cmim leaf is never widened: its MIM needs w plus 1.8 um, and a
``width_um`` that falls short fails the sizing.

The generator removes the texts and pin shapes of the PCells because the tiler labels the top cell. The
Substrate layer of the MOS PCells is removed as well. All layers are merged, so no two shapes overlap, and the
generator stops if the drawing leaves the box. A leaf draws nothing on Metal3, Via2 or Via3, and a cmim leaf
nothing on Metal2 either, so the straps of the tiler may cross any leaf.

1.2 MOS leaf
------------

A MOS leaf is built up from the bottom as the table below shows. The values are read from leaf/leaves.py, and
W is the box width.

.. list-table::
   :header-rows: 1
   :widths: 20 12 44 24

   * - Element
     - Layer
     - Extent (um)
     - Rules
   * - Gate bar
     - GatPoly
     - y 0.15 to 0.45 across the Activ width, joining the finger ends
     -
   * - Gate contacts
     - Cont
     - 0.16 squares at a 0.34 pitch, at least 0.07 inside the gate bar ends
     - Cnt.a, Cnt.b, Cnt.d
   * - Gate Metal1 bar
     - Metal1
     - y 0.17 to 0.43, 0.05 beyond the outer contacts
     - M1.c1
   * - Gate vias
     - Via1
     - 0.19 squares at a 0.48 pitch, at least 0.05 inside the Metal1 bar ends
     - V1.a, V1.b, V1.c1
   * - Port bar g
     - Metal2
     - y 0.15 to 0.45, x 0.15 to W minus 0.15
     -
   * - Device Activ
     - Activ
     - From y 0.61 for one finger width, at least 0.31 from the box edges
     - M1.b, NW.c, NW.d
   * - Port bars s and d
     - Metal2
     - 0.30 tall, centered at 1/4 and 3/4 of the finger width
     -
   * - Source and drain vias
     - Via1
     - One 0.19 square on each source or drain Metal1 strip at the height of its bar
     - V1.c, V1.c1

The leaf height is 0.61 + ``w_finger_um`` + 0.31 um. The fingers are vertical. The source and drain Metal1
strips of the PCell start at the Activ bottom edge, which is why the Activ sits one M1.b above the gate Metal1
bar. Each via on a strip gets a Metal1 pad 0.01 um wider than the via on either side and 0.05 um longer at
each end. The regions alternate S D S from the left, so both ends are sources when ng is even. The ports file
lists them under ``regions``.

A pmos leaf covers its whole box with NWell and pSD. Abutting leaves then merge these layers instead of
leaving a notch or a narrow gap. The Activ of a MOS leaf keeps 0.31 um (NW.c, NW.d) from the box edge, so the
NWell of a neighbour that reaches its box edge is far enough away. The finger width must be at least 2.0 um
because the s and d bars both lie over the active area.

1.3 Tap leaf
------------

A tap leaf holds one ptap1 or ntap1 strip 1.0 um tall (NBL.a) along x, from 0.31 um to W minus 0.31 um. A row
of Via1 squares at a 0.48 pitch joins the PCell Metal1 to the Metal2 bar ``b`` over the middle of the strip.
The two tap leaves differ as the table below shows.

.. list-table::
   :header-rows: 1
   :widths: 12 12 18 34 24

   * - Leaf
     - Height (um)
     - Activ (um)
     - Layers over the box
     - Rules
   * - ptap
     - 1.80
     - y 0.40 to 1.40
     - pSD over the whole box
     - NW.b1
   * - ntap
     - 3.00
     - y 1.00 to 2.00
     - NWell over the whole box, nBuLay across the full width
     - NBL.b, NBL.e, NBL.f

A ptap leaf is NW.b1 (1.8 um) tall because it may part the NWells of two leaves. The ntap1 PCell draws nBuLay
0.24 um beyond its Activ, so the nBuLay stays 0.76 um inside the box. This keeps NBL.b (1.5 um) to the nBuLay
of an ntap leaf above or below, NBL.e (1.0 um) to nmos Activ 0.31 um inside its box, and NBL.f (0.5 um) to
ptap Activ. The nBuLay runs across the full width so that ntap leaves side by side merge it.

A leaf holds no tie of its own. The latch-up rules LU.a and LU.b (20 um to a tie) hold only once the tiler
abuts tap leaves. The generator removes the ``sub!`` and ``well`` texts of the tap PCells, so the LVS deck
reads a tap leaf as a plain tap (Section 3.3).

1.4 MIM capacitor leaf
----------------------

A cmim leaf holds one cmim PCell with its MIM w along x and l along y. The PCell draws the MIM, the Metal5
bottom plate 0.6 um beyond it (MIM.c), the Vmim array and the TopMetal1 top plate. The leaf adds the elements
below, bottom up, with W the box width and TM the x extent of the PCell's TopMetal1.

.. list-table::
   :header-rows: 1
   :widths: 22 14 40 24

   * - Element
     - Layer
     - Extent (um)
     - Rules
   * - Top plate extension
     - TopMetal1
     - From y 0.82 up to the PCell's TopMetal1, across TM
     - TM1.b (half)
   * - Top plate vias
     - TopVia1
     - 0.42 squares at a 0.84 pitch from y 1.24, 0.42 inside TM
     - TV1.a, TV1.b, TV1.d
   * - Island
     - Metal5
     - y 1.14 to 1.76, 0.10 beyond the TopVia1 row
     - TV1.c
   * - Port bar plus
     - Metal4
     - y 1.30 to 1.60, x 0.15 to W minus 0.15, with a Via4 row to the island
     - V4.a, V4.c1, M5.c1
   * - Bottom plate
     - Metal5
     - From y 2.36, 0.60 from the island
     - M5.f
   * - Port bar minus
     - Metal4
     - y 2.51 to 2.81, with a Via4 row to the bottom plate
     - V4.a, V4.c1, M5.c1
   * - MIM
     - MIM
     - From y 2.96, centered across the box
     - MIM.c

The leaf height is l + 3.86 um, which keeps the MIM and the Metal5 plate 0.3 um (half of MIM.b and M5.f) and
the TopMetal1 0.82 um (half of TM1.b) from the top of the box. The sides keep 0.9 um from the MIM to the box.
The TopMetal1 of the cmim PCell spans one Vmim column 1.26 um wide, less than TM1.a (1.64 um), so w and l must
be at least 2.4 um, which gives two columns.

1.5 Poly resistor leaf
----------------------

An rppd leaf holds one rppd PCell with no bend (b = 0), its body w wide along x and l long along y, with a
contact head at each end. The PCell draws pSD and EXTBlock 0.61 um beyond the body ends and SalBlock 0.2 um
beyond its sides. The leaf keeps all of them 0.31 um (EXTB.c) from the box, so its height is l + 1.84 um. A
Via1 row at a 0.48 pitch joins each Metal1 head to a Metal2 bar over its center, ``a`` at the bottom head and
``b`` at the top head. The PCell contacts each head with a ContBar, which its own Metal1 encloses by 0.05 um
(CntB.h1). The PCell draws EXTBlock itself, so the GDS needs no added layer for Magic.

1.6 Ports file
--------------

The ports file of a leaf holds the keys below.

.. list-table::
   :header-rows: 1
   :widths: 15 85

   * - Key
     - Content
   * - leaf
     - Leaf name, which is also the name of its GDS top cell
   * - kind
     - nmos, pmos, ptap, ntap, cmim or rppd
   * - box
     - Leaf box [0, 0, W, H] in um
   * - device
     - Model, ``w_um`` (finger width times ng), ``l_um``, ng and the regions of a MOS leaf, model, ``w_um``
       and ``l_um`` of a cmim or rppd leaf (with b = 0 for rppd), or null for a tap
   * - ports
     - One entry a port bar, with its name, the layer name (Metal2 or Metal4), its GDS layer ([10, 0] or
       [50, 0]) and its box in um

All port bars are 0.30 um tall and span x from 0.15 um to W minus 0.15 um. The ports of each kind are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 20 10 70

   * - Kind
     - Port
     - Bar position
   * - nmos, pmos
     - g
     - y 0.15 to 0.45 um
   * - nmos, pmos
     - s
     - Centered at 0.61 um + 1/4 of the finger width
   * - nmos, pmos
     - d
     - Centered at 0.61 um + 3/4 of the finger width
   * - ptap, ntap
     - b
     - Centered on the tap strip
   * - cmim
     - plus
     - Metal4, y 1.30 to 1.60 um, joined to the TopMetal1 top plate
   * - cmim
     - minus
     - Metal4, y 2.51 to 2.81 um, joined to the Metal5 bottom plate
   * - rppd
     - a
     - Centered on the bottom head, y 0.49 to 0.79 um
   * - rppd
     - b
     - Centered on the top head

1.7 Input checks
----------------

The generator refuses a sizing that breaks any of the limits below. It prints the reason, writes nothing and
exits with status 2. It also stops when a PCell does not draw the shapes the leaf wires up, which are one
Activ box, ng + 1 Metal1 strips and ng gates for a MOS leaf, one Activ box and one Metal1 shape for a tap, one
MIM box inside one Metal5 plate and one TopMetal1 shape for a cmim, and one PolyRes box with a Metal1 head at
each end for an rppd.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Field
     - Requirement
   * - kit
     - ihp-sg13g2
   * - track_pitch_um
     - Positive, a multiple of 5 nm
   * - leaves
     - A non-empty object
   * - Leaf name
     - Letters, digits and underscores, not starting with a digit
   * - kind
     - nmos, pmos, ptap, ntap, cmim or rppd
   * - width_um
     - Positive, and for cmim at least w + 1.8 um
   * - model
     - sg13_lv_nmos for nmos, sg13_lv_pmos for pmos, cap_cmim for cmim, rppd for rppd
   * - w_finger_um
     - At least 2.0 um, a multiple of 10 nm
   * - l_um
     - At least 0.13 um, a multiple of 5 nm
   * - ng
     - An integer of 1 or more
   * - w_um, l_um of cmim
     - At least 2.4 um each, w times l at most 5625 um2 (MIM.g), multiples of 5 nm
   * - w_um of rppd
     - 0.5 um (Rppd.a) to 8.0 um, a multiple of 5 nm
   * - l_um of rppd
     - 0.5 um (Rppd.e) to 40.0 um, a multiple of 5 nm

1.8 Abutment test
-----------------

The leaf tests stack the written leaves with leaf/stack_test.py and run the kit's DRC deck, without its
density rules, on the result. Leaves of one width form a group, in which the first leaf of each kind by name
stands for that kind. Each ordered pair of kinds in the group is stacked with abutting boxes. A column with a
MOS leaf but without its tie (ptap for nmos, ntap for pmos) gets the tie leaf abutted below its bottom MOS
leaf, above its top MOS leaf, or at both ends for two MOS leaves of one kind. A group without a tie leaf
borrows the one of the nearest width. The other MOS leaves of the group are each stacked with their tie. Each
column is placed twice side by side, except one with a borrowed tie, which could not abut its copy. Columns
stand 5 um apart and groups 10 um apart, so only the abutments meet.

The pairs below are the abutments the tiler relies on. The other pairs are stacked as extras.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Bottom leaf
     - Top leaf
   * - ptap
     - nmos
   * - nmos
     - pmos
   * - pmos
     - nmos
   * - pmos
     - pmos
   * - pmos
     - ntap
   * - ntap
     - pmos
   * - nmos
     - nmos
   * - ntap
     - cmim
   * - cmim
     - cmim
   * - ptap
     - rppd
   * - rppd
     - nmos

The test requires no DRC marker on the stacks of the sizings in tests/cases/leaf/sizing_extremes.json,
sizing_cmim.json and sizing_rppd.json. A second
test plants a Metal2 sliver 0.10 um wide beside the stacks and requires an M2.a marker, which shows that the
report is read.

2. The tiler
============

The tiler in src/tiler builds each array cell from its plan in the sizing. It places the leaves of the plan
bottom to top by reference, each at x = 0 on top of the one below, and all leaves of a stack must have the
same width. The nets are wired by vertical Metal3 straps on tracks, and a net may own several tracks. A strap
carries a Via2 at its center line on each Metal2 port bar of its own net. The strap of an inner net runs from
its lowest to its highest bar. The strap of a cell port runs the full height of the cell so that the level
above can reach it from either side, and the first strap of each port carries the Metal3 pin and label. The
tiler writes CELL.gds and CELL.lef only after every cell of the sizing is built.

The sizer sets the stack width of each cell to the widest of its leaves and its tracks, up to the 0.6 um
track pitch. The 70 um MIM devices set mixer_path to 72 um, and mixer_switch shares its leaves, so it is as
wide. rp_bank is set by its 32-finger switch. gm_unit carries a well tie at both ends of its stack, because
its three pmos leaves are about 10.5 um tall each and LU.a allows at most 20 um from pmos Activ to an nwell
tie.

The wiring values below are set in src/kit.rs.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Quantity
     - Value
     - Rule
   * - Strap width
     - 0.30 um
     - Mn.a (0.20 um)
   * - Track pitch
     - 0.60 um
     - Mn.b (0.21 um) to the next strap
   * - Left edge of track k
     - 0.3 + 0.6 k um
     -
   * - Via2 square
     - 0.19 um
     - Vn.a
   * - Via2 enclosure along the bar and the strap
     - 0.05 um
     - Vn.c1
   * - Via2 enclosure on the other sides
     - 0.005 um
     - Vn.c
   * - Via3 square
     - 0.19 um
     - V3.a
   * - Via3 enclosure along the bar and the strap
     - 0.05 um
     - V3.c1, M4.c1
   * - Via3 enclosure on the other sides
     - 0.005 um
     - V3.c, M4.c

A strap reaches a Metal2 bar with a Via2 and a Metal4 bar with a Via3, and a port on any other layer fails the
run. The last strap must end at least 0.30 um inside the right edge of the stack. The tiler fails a plan in
which a track is given to two nets, a net has port bars but no track or a track but no port bar, or a bar or
strap cannot enclose its via.

The tiler draws the shapes below in the top cell of each tiled cell.

.. list-table::
   :header-rows: 1
   :widths: 20 25 55

   * - Shape
     - GDS layer
     - Placement
   * - Strap
     - Metal3 (30/0)
     - Each track of each net
   * - Via
     - Via2 (29/0)
     - Each Metal2 port bar under a strap of its net
   * - Via
     - Via3 (49/0)
     - Each Metal4 port bar over a strap of its net
   * - Pin
     - Metal3.pin (30/2)
     - First strap of each cell port
   * - Label
     - Metal3.text (30/25)
     - Center of that strap, holding the net name

The leaf structures are imported into the GDS of the tiled cell. Each structure of a leaf other than its top
is renamed LEAF__NAME, because KLayout names every PCell variant after its PCell and two leaves may each hold
an ``nmos`` of another size. A structure name that arrives twice fails the run. The GDS carries a fixed date,
so the same inputs give the same bytes.

The LEF (version 5.8) holds one macro of class BLOCK whose size is the stack outline. Each cell port is an
INOUT pin on its Metal3 straps, with the use given in the table below. The obstruction covers the outline on
Metal1 and Metal2, the straps of the inner nets on Metal3, and the outline on each of Metal4, Metal5 and
TopMetal1 that a leaf of the stack draws.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Port
     - LEF pin use
   * - vdd
     - POWER
   * - vss
     - GROUND
   * - Any other
     - SIGNAL

3. KLayout LVS gate
===================

The gate in checks/klayout_lvs.py compares the GDS of each cell with its SPICE netlist through the kit's
KLayout LVS deck. Each cell runs the deck (run_lvs.py in deep mode) in a separate process, with its results in
the folder RUN_DIR/CELL. Up to ``--jobs`` cells run at once (default 2), and a cell fails after ``--timeout``
seconds (default 600). The gate needs PDK_ROOT, PYTHON_EXE (a Python with the klayout module) and klayout on
PATH. Cell names are letters, digits, underscores and hyphens, not starting with a hyphen, because the deck
names its log and database after the layout file up to its first dot and the cell name becomes a folder name.

3.1 Results
-----------

The gate prints one line per cell and sets its exit status as the tables below show.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Line
     - Meaning
   * - ``lvs CELL = match``
     - The deck logged a match and the lvsdb agrees
   * - ``lvs CELL = MISMATCH (reason)``
     - Any other outcome, including a missing input, a deck failure and a timeout

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - Exit status
     - Meaning
   * - 0
     - All cells match
   * - 1
     - At least one cell does not match
   * - 2
     - Usage error

3.2 Verdict
-----------

The verdict is the log statement of the deck. The deck logs "Netlists match" only when both ``compare`` and
``flag_missing_ports`` succeed, while the lvsdb holds the compare status alone. A netlist with two pins
swapped therefore has a matching circuit in the lvsdb, and only the log reports the mismatch. A match also
needs the lvsdb to agree, with the top circuit matched and no error entry. A cell fails when the deck exits
with a status other than 0, when its log holds both statements or neither, and when the lvsdb is missing or
unreadable. Before each run the gate removes the results of an earlier run from RUN_DIR/CELL, so a stale
result cannot stand in for a new one.

3.3 Netlist form
----------------

The deck reads MOS devices only with the M prefix, as in the kit's xschem ``lvs_format``. It reads an X call
to sg13_lv_nmos as a call to an undefined, empty subcircuit, which simplify purges together with the emptied
cell, and then finds no schematic for the cell. The gate therefore rewrites X calls to the kit's MOS models
(sg13_lv_nmos, sg13_lv_pmos, sg13_hv_nmos and sg13_hv_pmos) into M calls when the netlist does not define them
as subcircuits. The M goes before the instance name, so XMN keeps its name in the deck's reports. The
rewritten copy RUN_DIR/CELL/CELL.lvs.spice goes to the deck in place of the netlist.

The deck reads a MIM capacitor only as a C element and an rppd only as an R element, so X calls to cap_cmim
and to the kit's poly resistors (rppd, rsil and rhigh) get a C or an R before the instance name in the same
way (``CXCS1 bb vss cap_cmim``, ``RXR0 rpn n0 vss rppd``). The deck compares w and l of both, and the body
net of the rppd is its third node.

The deck takes W as w times m and L as l, and it ignores ng. Parallel fingers in the layout are combined into
one device by simplify.

A cell's netlist may call subcircuits that other cells' files define, as rx_i calls mixer_path, rp_bank and
hr_gm_array. The gate adds each such file from the netlist folder ahead of the cell's own text, once, and
likewise for what it calls, and the deck reads the joined copy in RUN_DIR/CELL/CELL.lvs.spice. A called
subcircuit that neither the text nor a file of its name defines fails the cell before the deck runs, since the
deck would read it as an empty cell. So does a file that does not define the subcircuit it is named after, or
one that defines a subcircuit again.

The deck extracts a ptap1 or ntap1 device only where the PCell text marks it. A ptap1 needs the Substrate
layer over p-well touching a ``sub!`` text, and an ntap1 needs NWell touching a ``well`` text. Such a device
must appear in the netlist in the kit's xschem form as an R element (``RTAP s sub ptap1 A=0.6084p P=3.12u``).
A tap without its text, such as a tap leaf, is a plain tap that joins its net as a wire and has no element in
the netlist.

3.4 Test cases
--------------

The tests of the gate run the deck on two cells drawn around one sg13_lv_nmos PCell (w = 2 um, l = 0.13 um,
ng = 1) with a substrate tap beside it, wired on Metal1 to the pins d, g and s. The tap of lvs_nmos is the
ptap1 PCell, and the tap of lvs_nmos_plaintap is drawn without the Substrate marker and its text. A third
cell, lvs_passives, holds a cmim PCell of 3 by 3 um pinned on TopMetal1 (plus) and Metal5 (minus), an rppd PCell
of 0.5 by 0.5 um pinned on its Metal1 heads (a, b), and a plain tap pinned as sub. The netlists in
tests/cases/lvs give the results below.

.. list-table::
   :header-rows: 1
   :widths: 18 22 60

   * - Netlist
     - Cell
     - Required result
   * - match
     - lvs_nmos
     - match, with the X call rewritten to ``MXMN``
   * - match
     - lvs_nmos_plaintap
     - match
   * - match
     - lvs_passives
     - match, with the X calls rewritten to ``CXCC1`` and ``RXRR1``
   * - wrong_width
     - lvs_nmos
     - MISMATCH naming XMN (w = 3 um against 2 um in the layout)
   * - wrong_width
     - lvs_passives
     - MISMATCH naming XCC1 (l = 3.5 um against 3 um) and XRR1 (w = 1 um against 0.5 um)
   * - pins_swapped
     - lvs_nmos
     - MISMATCH with "Port mismatch"
   * - tap_as_wire
     - lvs_nmos
     - MISMATCH with 2 unmatched layout devices and 1 unmatched schematic device
   * - garbled
     - lvs_nmos
     - MISMATCH because the deck fails with exit status 1

4. Reduced extraction
=====================

Magic extracts one device line for every finger, so the netlists that signoff simulates are its extraction
reduced by ``mako reduce``. MOS lines of one kit model with the same length, gate, bulk, other parameters and
unordered pair of drain and source nets become one line at the first finger's place, with w, ng, ad, as, pd
and ps summed. A finger whose drain and source are swapped against the first adds its source area and
perimeter to the kept drain and its drain area and perimeter to the kept source. A MOS whose four terminals
are one net is a tied-off dummy and is dropped. Every other line, every wiring capacitor included, is copied
unchanged. The command refuses a line it cannot read, a file without .ends, a missing file and a file whose
first line does not say that Magic extracted it, and it writes nothing for any cell when one fails. It also
fails when the total capacitance, MOS width, area or perimeter differs after the reduction by more than
1e-9 of the larger.

``make`` runs ``signoff extract signoff/baseband.toml -D reduced=``, since with the setting in place signoff
hands back the reduced file headed "extracted by the project", and then ``mako reduce``. The table below gives
the MOS lines of each drawn cell (run R-3).

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Cell
     - MOS in
     - MOS out
     - Dropped
     - Wiring (fF)
   * - gm_unit
     - 17
     - 3
     - 0
     - 69.358
   * - mixer_switch
     - 24
     - 2
     - 0
     - 68.777
   * - mixer_path
     - 48
     - 4
     - 0
     - 830.230
   * - rp_bank
     - 60
     - 4
     - 0
     - 190.081

signoff's lvs and pex passed on all four cells with the reduced netlists (run R-2).

4.1 Second simulation
---------------------

``make reduction`` runs ``mako reduction-check``, which simulates gm_unit and mixer_path at tt from Magic's
netlist and from the reduced one. gm_unit is biased as in rx_i, from a diode-connected copy of its tail fed
with the unit current of 107 uA, with its inputs at vcm (0 V) and its outputs held at 0.3 V. The
transconductance is read at 1 kHz with 1 V between the inputs. mixer_path has its discharge switch off and rpn at vcm. Ron is read with the switch on (lo at vdd, lob at 0)
and 1 mV from rf to bb, and the rf admittance at 500 MHz with the switch on and with it off (lo at 0, lob at
vdd), with bb and cp as in the path. The offset is the input difference that zeroes the output current
difference, from a 2 mV step on each side of zero, in 400 samples of the kit's mos_tt_mismatch section in one
ngspice run (setseed 11). The table below gives the figures of run R-3.

.. list-table::
   :header-rows: 1
   :widths: 30 22 22 13 13

   * - Figure
     - Magic's
     - Reduced
     - Error (%)
     - Tolerance (%)
   * - Drain current, each input
     - 53.70721 uA
     - 53.70721 uA
     - 0.0000
     - 0.1
   * - Tail current
     - 107.4146 uA
     - 107.4146 uA
     - 0.0000
     - 0.1
   * - Differential gm
     - 0.7649109 mS
     - 0.7649109 mS
     - 0.0000
     - 0.1
   * - Ron, rf to bb
     - 7.078980 ohm
     - 7.078979 ohm
     - 0.0000
     - 0.1
   * - Offset sigma
     - 0.6124 mV
     - 0.6466 mV
     - 5.59
     - 15
   * - Mean offset
     - -36.2 uV
     - -8.1 uV
     -
     -

The currents, gm and Ron agree in all seven digits that ngspice prints. Each offset sigma of 400 samples spreads
about 3.5 %. The merged device draws its length once where the fingers drew it each, so its length mismatch
does not average down, and the reduced sigma is expected slightly high. Three more seeds (1, 2 and 3, a probe)
gave 0.625, 0.606 and 0.641 mV on Magic's netlist against 0.649, 0.623 and 0.643 mV reduced, 3 % higher on
average.

The rf admittance of one path at 500 MHz with its switch on is 45.930 mS + j omega 15.901 pF on Magic's netlist
and 45.841 mS + j omega 15.871 pF reduced, 29.8 fF apart. With the switch off it is j omega 261.0 fF against
240.8 fF, 20.2 fF apart. The kit's lv models divide the gate's outer fringe cfrw by ng (2e-16/ng for the nmos
and 1e-16/ng for the pmos), so Magic's one-finger lines carry ng times the fringe of one multi-finger device.
With the switch on, the fringe of the Cp switch and the bb side reaches rf as well. In rx_i one path is on and
seven are off, so rf carries 29.8 + 7 x 20.2 = 171.1 fF more on Magic's netlist than on the reduced one. The
sizer adds the design spec's gate_fringe of 0.18 pF to rf's capacitance in S3, and the check fails when the
difference exceeds it (cargo test the_fringe_allowance_just_either_side).

ngspice 45 drew other samples on every run when the seed was given by ``set rndseed``, in the deck's control
section and in .spiceinit alike. The deck therefore sets it by ``setseed``, which repeats. A seed given by
``.option seed`` is applied again at every ``mc_source``, so every sample came out equal with it. Each
``mc_source`` keeps the earlier circuit in memory, 600 MB at 400 samples of Magic's gm_unit, so the deck
removes it with ``remcirc`` first (17 MB).

4.2 Runs
--------

The figures above come from the runs below, made on this machine (8 cores, one ngspice thread a run) on
2026-12-20.

.. list-table::
   :header-rows: 1
   :widths: 8 40 52

   * - Run
     - Command
     - Output and time
   * - R-1
     - ``make all`` on an empty build/ at commit 0c750a0, at most 3 cores in use
     - build/extracted and build/reduced, 12 s in all
   * - R-2
     - ``signoff run signoff/baseband.toml --only lvs,pex`` at the same commit
     - build/signoff/baseband, 2 s
   * - R-3
     - ``make test`` at commit 29245d0 (run M-3 of the match datasheet), its ``make all`` and
       ``make reduction``
     - build/reduced and build/check/reduction (compare.csv, admittance.csv); the offset runs took 37.7 s on
       Magic's netlist and 9.7 s reduced, every other run under 0.3 s

5. The I channel, rx_i
======================

rx_i is drawn whole by the tiler around its cells, as the picture below shows (doc/rx_i.png, written by
``make picture`` with doc/rx_picture.py). The eight mixer_path cells stand side by side, path 0 on the left, with
their switches at the bottom, inside one closed substrate-tap ring. Below the ring run the rf and rpn feeds on
TopMetal1 and a channel of Metal4 buses, with rp_bank under them. Above the ring a second channel of Metal4
buses carries bb0 to bb7, ibias and vdd to hr_gm_array, which is centred over the paths. The bias cell rx_bias
stands left of the ring. The outline is 596.8 by 802.42 um (478,884 um2, signoff's rx_i.area_um2), and the
figures of this section come from runs L-1 and L-2 (Section 5.7).

.. image:: rx_i.png
   :width: 60 %

The colours are mixer_path (blue), rp_bank (orange), rx_bias (green), hr_gm_array (violet), the ring's tap
(black), the Metal4 buses (grey) and the TopMetal1 feeds (red hatching). Only the top cell's own shapes are
drawn over the cells' outlines.

5.1 Cells
---------

rx_i places the cells in the table below. rx_bias is a stack of leaf tiles like the array cells, 8.4 um wide
so that it shares the gm leaves. From the bottom it holds a substrate tie, the eight bias resistors (rppd
0.5 by 38.65 um, each from bb0 to bb7 to vss), a second substrate tie, a well tie, the diode-connected
reference of the gm tails (a copy of the tail leaf, on ibias) and a second well tie. rx_i's netlist defines
rx_bias ahead of rx_i, so rx_bias needs no netlist file of its own among the signed-off cells.

.. list-table::
   :header-rows: 1
   :widths: 20 12 28 40

   * - Cell
     - Copies
     - Size (um)
     - Place
   * - mixer_path
     - 8
     - 72 by 337.13
     - In a row inside the ring, abutting
   * - rp_bank
     - 1
     - 17.4 by 77.12
     - 5 um under the last bus, its rpn straps under the middle of the rpn pads
   * - rx_bias
     - 1
     - 8.4 by 343.93
     - 3 um left of the ring's pSD, its foot level with the paths'
   * - hr_gm_array
     - 1
     - 92.4 by 267.97
     - 4 um above the top channel, centred over the row on the 5 nm grid

5.2 Guard ring
--------------

The ring is a cell of its own, guard_ring, so that the centroid check finds it by name. Its p+ tap is a loop
of Activ 1.0 um wide, 2.0 um outside the paths' boxes, inside a pSD loop 0.2 um wider on each side, with a row
of 0.16 um contacts at a 0.5 um pitch along its centre line and Metal1 over the whole loop. The hole is 580 by
341.13 um. Where each path's two vss straps cross the ring's foot on their way to the vss bus, a Metal2 pad
joins them to the ring's Metal1 with a Via1 and a Via2 on each strap, so the ring is tied to vss at 16 points.
``make centroid`` runs checks/centroid.py on rx_i with ``--array hr_gm_array --ring guard_ring --ring-around
mixer_path``. It found one closed loop on vss with all eight paths inside, and every group's centroid 0.0 nm
from the array's centre (run L-2).

5.3 Feeds, buses and pins
-------------------------

rf and rpn run on TopMetal1, 16 um wide, the rf feed 6 um under the paths' foot and the rpn feed 4 um under
the rf feed. At each path the rf straps (eight) and the rpn straps (four) run on down in Metal3 to a pad inside
their feed, 4 um in from its edges. A Metal4 column over the straps runs from 1.3 um under the path's foot to
the pad, with a Via3 on each strap every 0.48 um, so that the column carries the current beside the straps. A
Metal5 pad over the feed joins the column with Via4 at a 0.48 um pitch and the feed with TopVia1 at 0.84 um.
The arrays keep Vn.b1 (0.29 um between vias in arrays of more than three by three). Over the Rp bank a Metal4
pad on its rpn straps, its Metal5 and TopVia1 reach a TopMetal1 column that crosses the Metal4 buses up to
the rpn feed. The rf pin sits on the rf feed at the mean of the eight pads' centres, and the bank's column near
the mean of the rpn pads', so paths k and 7 - k see the same rf resistance and rpn resistances within 4 mohm.

The channel under the feeds holds 18 Metal4 buses, 1 um wide at a 2 um pitch: vss, vdd, then lo0, lob0 to lo7,
lob7. Each lo line joins path k's lo strap and path k + 4's discharge strap (mod 8). Every lo and lob bus runs
from its pin at the left end to one right end, so the lines differ only in the Metal3 that runs on from the
paths to their rows. Counted from the pin, the lo lines are 644.85 to 700.85 um long (two straps each) and the
lob lines 595.55 to 623.55 um, from build/gds/rx_i_wiring.csv. The top channel holds vdd, ibias and bb0 to
bb7, 4 um above the ring. The array's Metal5 spines run on down to their buses with a Via4 each.

Every port is labelled on metal in the top cell, as the table below gives. The LEF (lef21) holds each pin on
its own shape and OBS over the rest of the outline on Metal1 to TopMetal1.

.. list-table::
   :header-rows: 1
   :widths: 28 18 54

   * - Ports
     - Layer
     - Place
   * - rf
     - TopMetal1
     - On the rf feed, 4 by 8 um
   * - lo0 to lo7, lob0 to lob7, vss, vdd
     - Metal4
     - Left end of each bottom bus, 2 um long
   * - ibias
     - Metal4
     - Left end of its top bus
   * - rp0 to rp3
     - Metal3
     - 2 um of strap under the Rp bank
   * - outp, outn
     - Metal5
     - 2 um of the array's spines above it

5.4 Bus resistance
------------------

rx_i is extracted for capacitance only, so the reduced netlist that signoff simulates carries none of the
resistance of the drawn rf and rpn wiring. ``mako tile`` writes it for each path to build/gds/rx_i_wiring.csv,
from the drawn squares and vias at the kit's typical values (0.088 ohm a square on Metal2 to Metal5, 0.018 ohm
on TopMetal1, 9 ohm a Via1 to Via4 and 2.2 ohm a TopVia1). The rf figure runs from the rf pin along the feed and
down the pad stack to the path's foot, and the rpn figure likewise from the Rp bank's column. It counts the
strap run-on and the Metal4 column in parallel and every via of a level as sharing the current, which holds
only roughly along the column. The table below gives both for the eight paths.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Path
     - rf (ohm)
     - rpn (ohm)
   * - 0
     - 0.6043
     - 1.7340
   * - 1
     - 0.5233
     - 1.6530
   * - 2
     - 0.4423
     - 1.5720
   * - 3
     - 0.3613
     - 1.4910
   * - 4
     - 0.3613
     - 1.4871
   * - 5
     - 0.4423
     - 1.5681
   * - 6
     - 0.5233
     - 1.6491
   * - 7
     - 0.6043
     - 1.7301

``mako bus-study`` copies the reduced rx_i and puts these resistors in. Each path's switches that touch rf move
to a node rf_p{k}, joined to rf by the path's rf resistance, and its discharge switch moves to rpn_p{k}, joined to
rpn by its rpn resistance. A switch belongs to path k by its gate, which is lo{k} for the mixer nmos, lob{k} for
the mixer pmos and lo{(k+4) mod 8} for the discharge switch. The wiring capacitors stay on rf and rpn. The
command fails when a path lacks one of its three switches, when a MOS on rf or rpn belongs to no path, and when
the wiring file lacks a path or cannot be read. It then runs the match bench at tt and 100 MHz with the
signed-off settings on the reduced netlist and on the copy side by side, and writes build/study/bus/bus.csv.

The table below gives the figures of run B-1. With the bus resistance in, Zin moves by 1.08 ohm, which is 2.0 %
of its magnitude, and S11 rises by 0.15 dB.

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure
     - Reduced
     - With bus resistance
     - Difference
   * - Re(Zin) (ohm)
     - 48.7606
     - 49.6474
     - +0.8868
   * - Im(Zin) (ohm)
     - -20.7584
     - -21.3718
     - -0.6134
   * - Magnitude of Gamma
     - 0.20606
     - 0.20973
     - +0.00367
   * - S11 (dB)
     - -13.7201
     - -13.5666
     - +0.1535

5.5 Wiring capacitance
----------------------

The reduced extraction of rx_i holds 14,112.8 fF of wiring capacitance. Counting every wiring capacitor on a
net, rf carries 1,585.7 fF, of which the eight paths' own straps bring 1,425.8 fF (178.2 fF a path) and the feed
and pads about 160 fF. rpn carries 1,326.8 fF, most of it on the paths' rpn straps over their capacitors. The
lo lines carry 339 to 347 fF, the lob lines 179 to 192 fF, ibias 1,261 fF, outp 694 fF and outn 884 fF. The
table below gives each bb node, whose spread of 83 fF is about 0.8 % of its Cs.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - Node
     - Wiring (fF)
   * - bb0
     - 869.2
   * - bb1
     - 911.4
   * - bb2
     - 842.7
   * - bb3
     - 910.0
   * - bb4
     - 897.3
   * - bb5
     - 925.9
   * - bb6
     - 856.0
   * - bb7
     - 905.3

5.6 Sign-off and reduction
--------------------------

``signoff run`` passed lvs, pex and lef on rx_i with its reduced netlist as the extraction (run L-2). drc found
nothing on rx_i but MIM.gR, the kit's recommended limit of 174,800 um2 of MIM a chip. signoff runs the deck once
on every library cell side by side, so the total counts the standalone mixer_path beside rx_i's eight
(179,997.3 um2). rx_i alone holds 159,997.6 um2, which ``make mim-area`` (checks/mim_area.py) holds to the
kit's value, and the item stands in signoff/pending with a reason that starts with 'tool:'. The KLayout LVS
gate matched rx_i too (287 devices and 26 pins on both sides). The gate reads the cells that rx_i calls from
their own netlists beside it and fails before the deck when a called subcircuit is defined nowhere.

``mako reduce`` merged Magic's 1,758 MOS lines of rx_i into 52 and dropped 288 tied-off dummy fingers, with the
capacitance (14,112.805 fF) unchanged.

5.7 Runs
--------

The figures above come from the runs below, made on this machine (8 cores, one ngspice thread a run) on
2026-12-20 beside other work.

.. list-table::
   :header-rows: 1
   :widths: 8 52 40

   * - Run
     - Command
     - Output and time
   * - L-1
     - ``make all`` and ``signoff run signoff/baseband.toml --only drc,lvs,pex,lef`` on the tree of commit
       ea7beaf
     - build/gds, build/lef, build/reduced; 2 min 36 s in all, drc 97 s
   * - L-2
     - ``signoff run signoff/baseband.toml`` at commit 5978d6f (same views), then ``make centroid``,
       ``make mim-area`` and ``checks/klayout_lvs.py`` on rx_i
     - build/signoff/baseband; 4 min 29 s for the sign-off run, 12 s for the KLayout LVS of rx_i
   * - B-1
     - ``make all`` at commit 5978d6f (3.5 min), then ``target/release/mako bus-study --limits
       signoff/baseband.limits.toml --out build --jobs 2`` at commit 7f4035c, which changes no view
     - build/gds/rx_i_wiring.csv, build/study/bus/bus.csv and the copy in build/study/bus/netlists; 16.2 s of
       analysis on the reduced netlist and 19.8 s on the copy, 20 s for the batch

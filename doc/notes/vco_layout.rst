VCO layout
==========

The vco leaf (``xschem/vco.sch``) is drawn by ``layout/vco.tcl``, a Magic
script that places the kit's devices and wires them with hand-placed metal.
``make layout`` writes the kit's npn13G2 PCell with Nx=2 to a GDS
(``layout/npn.py``), runs the script in ``build/layout``, writes
``build/layout/vco.gds`` and checks it for latch-up (Checks). The GDS is
never committed. ``doc/img/vco_layout.png`` shows the result; ``make
layout-picture`` draws it from the GDS (``layout/picture.py``).

.. image:: ../img/vco_layout.png

Floorplan
---------

One ring stage is drawn as its own cell (``ring_stage``), and the ring is four
instances of it turned by a quarter turn each about the ring's centre, stage 0
in the lower left quadrant. A stage's input enters through the edge that faces
the previous stage and its output leaves through the edge that faces the next
one, both within 11 um of the centre, so every stage and every link has the
same shape. The supplies and biases leave each stage through its two outer
edges on metal3 and end on eight metal4 loops round the ring (vcas, nfast,
nslow, vp, vi, vcc, vss and nbias, inside out). The bias devices form one row
to the right of the loops, below a channel of metal2 tracks (one track a net),
and each track of a loop net runs left to its loop.

A stage, in the frame of stage 0, from the centre outwards:

=========  ==========================================================
Level      Contents
=========  ==========================================================
main       ``QMA`` (left) and ``QMB`` (right), Nx=2 cells flipped so that
           their bases face the input edge
latch      ``QLA`` under ``QMA``, ``QLB`` under ``QMB``
cascodes   ``QCM`` and ``QCL``
tails      ``MM`` and ``ML``, 20 fingers each, one row each
left side  loads ``RN`` and ``RP``, the varactors in one nwell, and the
           slot of the clk_buf input pair
=========  ==========================================================

The n output is the left column (collectors of ``QMA`` and ``QLA``, joined
on metal1), the p output the right column. Each output runs on one metal4
line from the slot to the edge at the ring's centre, 4 um from the other
output, and the latch bases are crossed on metal3. The n side (load, varactors, slot
device) sits above its line and the p side below, mirrored.

A link runs on metal5 from an output at (0, y0 -+ d) to the next stage's input
at (+-d, y0), taken from the centre in the frame of the link, with d = 2 um.
The link from stage 3 to stage 0 takes the other corner, which gives the
ring's crossing with both wires still 2d long. Each link carries the port
label of its output.

Stages 1 and 3 hold the copy of the clk_buf input pair in their slot
(``QD1A`` and ``QD1B``, ``QD3A`` and ``QD3B``), and its loads and tail lie
outside the loops. The tail's two halves have a substrate tie of their own,
a strip on vss under the lower half, because the npn cells' ties inside the
loops lie more than 20 um from their far ends. Stages 0 and 2 have the same slot wiring with nothing in
it, because their clk_buf is connected at the level above. Every output
therefore carries the same wire to the same place.

Devices
-------

The ring's Nx=2 devices are the kit's PCell (``npn13G2``, Nx=2) written by
``layout/npn.py`` through KLayout and read into Magic with ``gds readonly
true``. LVS takes each as one Nx=2 device. The Nx=1 devices of the bias row
and the slot are the kit's cell from ``sg13g2_pr.gds``. The MOS devices and
resistors come from the kit's Magic generators with their own vias switched
off, so every via above the contacts is drawn by the script.

The schematic's MOS width is the total over ``ng`` fingers, while the
generator's ``w`` is one finger. A device of ``w``, ``ng`` and ``m`` is
therefore drawn with ``ng*m`` fingers of ``w/ng``.

============================  ==========================  ===================
Group (script variable)       Schematic                   Drawn
============================  ==========================  ===================
``load_res``                  rppd w=2u l=0.9u            same
``dummy_res``                 rppd w=2u l=1.08u           same
``dummy_tail_res``            rppd w=2u l=1.67u           same
``cascode_res``               rppd w=0.5u l=22u b=1       two of l=22.59u
``reference_res``             rppd w=1u l=1.8u            same
``diode_res``                 rppd w=1u l=1u              same
``vf_res``                    rppd w=0.5u l=12u           same
``tail_nmos``                 w=4u l=0.25u ng=2 m=10      nf=20, w=2u
``dummy_nmos``                w=4u l=0.5u ng=2 m=15       two of nf=15, w=2u
``vp_varactor``               pmos w=0.7u l=0.5u          same
``vi_varactor``               pmos w=0.15u l=0.15u        same
============================  ==========================  ===================

The bias devices have named sizes of their own (``reference_nmos``,
``mirror_pmos`` and so on), and the script's bias row gives their nets. A
change of the vp varactors' size is one edit of ``vp_varactor``. A change of
their kind needs the ``varactor`` procedure as well.

``RCAS`` is one bent rppd in the schematic (45.18 um in all). It is drawn as
two straight halves in series, which LVS merges into one length. The two
extra heads add the resistance of two contacts to its 23 kohm, which was not
measured.

Magic writes rppd without EXTBlock (111/0). ``layout/extblock.py`` adds it
over the pSD and SalBlock of every resistor body after Magic has written the
GDS.

Checks
------

``signoff run signoff/vco.toml`` runs the kit's KLayout DRC deck, LVS with
netgen against ``build/xschem/vco.spice`` and a capacitance extraction.
vco.sch has no estimated wire capacitors, so the plain netlist is the LVS
reference. The figures below are from ``signoff run signoff/vco.toml -j 1``
on the layout of commit c480975 (DRC 108 s, range bench 404 s for the four
corners, one at a time). A second run on 095e884, whose script differs only in
comments, gave the same figures (range bench 462 s).

====================  ======================================
Check                 Result
====================  ======================================
DRC                   no violation
LVS                   112 devices and 57 nets match uniquely
Extraction            1301 fF of wiring, capacitance only
Area                  42553 um2, bounding box with the bias row
                      and the dummy loads
====================  ======================================

Latch-up: the kit's deck takes rule LU.b (N+ Activ in PWell within 20 um
of a substrate tie) shape by shape, and passes a shape of which any part
comes that near. ``layout/latchup.py`` takes the rule part by part, as the
kit's rule table words it, and ``make layout`` stops on a finding. On the
present layout it finds 54 N+ shapes in PWell, 38 ties and no part over
20 um; with the limit set to 10 um in a scratch call it found none either.

Wiring capacitance of each ring output from the same extraction (fF):

=====  =====  =====  ===============  ==========  =================
Stage  p      n      between p and n  to vss      to the emitters
=====  =====  =====  ===============  ==========  =================
0      8.08   8.29   0.88             4.2 / 4.4   2.0 / 2.0
1      8.40   8.62   0.89             4.2 / 4.4   2.0 / 2.0
2      8.08   8.29   0.88             4.2 / 4.4   2.0 / 2.0
3      8.53   8.72   1.00             4.2 / 4.3   1.9 / 2.0
=====  =====  =====  ===============  ==========  =================

Stages 1 and 3 carry 0.34 fF more to the slot device's emitter (``de1``,
``de3``), which the clk_buf of stages 0 and 2 adds at the level above. The
crossed link of stage 3 adds 0.12 fF between p and n. The row layout of the
first floorplan carried 21.7 to 23.4 fF an output, 4 fF of it between p and n.

Covered range
-------------

``benches/vco_range.sp`` runs the vco with the bias block, band_dac, both
clock buffers and the frequency detector as its loads. It starts from the
operating point with a 20 ps pull on ``p0p``, runs 2 ns with the model
bench's band-run settings (trap, 3 ps step limit) and takes the frequency
from three periods of the clk_i buffer after 0.5 ns. The first run is band
code 0 with vf 0.2 V under vctl, the second code 7 with vf 0.2 V over it.
Only the vco is extracted, and the blocks around it are included from their
schematic netlists.

=========  ==========  ==========  ==========  ==========  ==========
GHz        low, sch.   high, sch.  low, ext.   high, ext.  high, ext.
                                               (present)   (row layout)
=========  ==========  ==========  ==========  ==========  ==========
tt         6.38        11.44       5.07        9.12        7.70
slow       5.23        9.06        4.21        7.30        6.34
slow_cold  5.20        9.27        4.14        7.41        6.30
fast       7.35        13.36       5.74        10.49       8.58
=========  ==========  ==========  ==========  ==========  ==========

The present columns are from the run named under Checks, the row layout's
from the run of that layout at 14:50, and the schematic columns from
``signoff sim signoff/vco.toml range --corner C --schematic``. The drawn
ring meets 7.7 GHz at the low end at every corner and misses 8.3 GHz at the
top at slow and slow_cold (see Varactor source junction under Design
failures). Until the drawn ring holds 8 GHz at every corner, the model, lane
and demux benches of waira's own configuration keep the schematic vco, and
the drawn one is judged only by its own configuration.

With every varactor's source junction set to its drain's area and
perimeter (scratch copies of the decks of the same run, not committed, 70 to
93 CPU-s a corner), the drawn ring covers the range at every corner:

=========  ==========  ==========
GHz        low         high
=========  ==========  ==========
tt         5.88        10.47
slow       4.83        8.33
slow_cold  4.82        8.56
fast       6.74        12.23
=========  ==========  ==========

The ring's own sensitivity to wiring: 6 fF from every output to ground in a
scratch copy of the range deck (schematic, not committed) gave 8.43 GHz at
slow and 8.49 GHz at slow_cold for code 7, so the ring carries about 7 fF an
output at slow and 7.5 fF at slow_cold.

Layout fault
------------

``tests/faults/vco_reference_res.patch`` draws ``RC0`` 0.8 um long instead of
1.8 um. In the run named under Checks LVS refused it (``XRC0 is rppd W=1
L=1.8 in the schematic and W=1 L=0.8 in the layout``).

Design failures
---------------

Varactor source junction
    A varactor's source and drain are one net, so Magic merges them into its
    drain terminal and leaves the source without an area. ext2spice then
    gives the first varactor of each ring output the net's whole metal1 area
    and perimeter as its source (as = 10.35 um2 and ps = 64.9 um on p0p,
    10.63 um2 and 67.2 um on p1n, which are the metal1 figures of those nets
    in Magic's flat.ext), against the 0.238 um2 and 2.08 um of its drain. The
    simulated ring thus carries a junction to vcc that does not exist. With
    every varactor's source set to its drain's area and perimeter, code 7 ran
    at 8.33 GHz instead of 7.30 GHz at slow (Covered range). Joining the
    collectors on metal2 instead of metal1 cut the junction to 8.21 um2 and
    55.0 um and gave 7.47 GHz at slow (``signoff sim`` of a scratch copy),
    but it added 0.25 fF of real wiring to each output, so it is not drawn.
    The layout cannot move the net's metal1 off the varactors, and the kit
    cells' pads alone hold about half of it, so the fix lies in the
    extraction. The range bench meets 8.3 GHz at slow only on a netlist whose
    varactor junctions are their drawn ones.

Dummy tail beyond the substrate ties
    The dummy clk_buf tail halves of stages 1 and 3 had no tie of their
    own, and parts of all four lay more than 20 um, and up to 34 um, from
    the nearest one (LU.b). The kit's deck passed them, since each shape
    touches a tie's 20 um halo. Cause: the tail sits outside the loops and the generated MOS have
    no guard ring. Fix: the vss tie strip under the lower half.

Range deck without the detector's cells
    When fd was drawn by hand on its own cells (fd_follower, cml_quad and
    fd_and), the range deck still included only build/xschem/fd.spice, so
    ngspice stopped on the unknown subcircuit fd_follower at every corner and
    signoff/vco.toml ended SIGNOFF FAIL in the clean-clone CI run of 3a9f609.
    The deck now includes the three cells beside fd.spice, and the range
    bench gave 9.12 GHz at tt (``signoff sim``, extracted) and the same four
    corners as before in the CI run of 0bc54e2. The same split had left the
    cells out of the lane, model and monitor benches' cell lists in
    signoff/waira.toml; that was found by reading every bench's list against
    the subcircuits its netlists instantiate, and fixed before that CI.

Extracted ring slower than its range
    The first floorplan (stages in a row in the order 0, 1, 3, 2, phase
    tracks two stage pitches long) carried 22 to 23 fF an output and topped
    out at 6.3 GHz at slow. The outputs now carry 8.1 to 8.7 fF, from the
    turned stages, Nx=2 cells and 2 um links.

Varactor bars apart
    The first run of the turned stage drew one source and drain bar for each
    varactor and put the via to the output between the two bars, so LVS
    found the varactors' sources and drains open. One bar now runs under
    both varactors of a side.

Varactor well open
    The nwell tap rose to the height of the vcc exit but ended 2.4 um right
    of it, so LVS found the varactor bodies on a net of their own. The vcc
    exit now runs on to the tap.

Port labels on no drawn shape
    In a one-device test cell the port labels sat on the kit cell's pads,
    which lie in the child cell, and signoff refused them. Every port label
    is placed on a shape of the top cell (the links, the loops and the
    channel tracks).

Kit cell placed by its bounding box
    ``getcell`` alone puts a cell's bounding box at the box corner, so in a
    first two-cell test the vias missed the npn13G2 pads and LVS found every
    terminal open. The cells are placed with ``child 0 0 parent x y``, which
    puts their origin where the script means.

Vias inside the generated devices
    The MOS and rppd generators drew their own via1 and metal2 on every
    contact, which broke V1.a, V1.b, M2.b, M2.d and M1.b against the
    script's vias. The devices are now generated with ``viasrc 0 viadrn 0
    viagate 0`` and ``vias 0``.

rppd without EXTBlock
    LVS found no resistor, because Magic leaves EXTBlock out of its GDS.
    ``layout/extblock.py`` adds it.

MOS width
    The tails were first drawn with fingers of the schematic's ``w``, so LVS
    found W=80 um against 40 um. A finger is ``w/ng`` wide.

Pin positions at the wrong scale
    Some generated cells are written with ``magscale 1 2`` and some without,
    so the pin positions read from them came out half size, and the vias on
    the dummy loads sat 0.03 um from the pads (M1.b). The script reads the
    scale of each file.

Bent cascode resistor
    The generator's bent rppd (``snake 1``) put both heads at one end and
    left a 0.07 um poly sliver at one of them (Rppd.a, Rppd.b, pSD.n,
    EXTB.b, Sal.e), and the pads drawn for a straight resistor shorted vcc to
    vcas. ``RCAS`` is now two straight halves.

Smaller DRC findings
    A gate stub ended 0.02 um short of its gate strap (M1.b), so it now
    overlaps it. Straps 0.24 um wide ended 0.035 um past their last via1
    (M2.c1) and now run 0.2 um past it. The substrate tap ran under the head
    of the vf resistor (Sal.e) and now stops before it.

Phase tracks
    In the first floorplan, tracks padded to equal length ran past the ring into the bias spine and
    shorted p2p to the supplies, and the input lines kept the old 1 um track
    pitch, which left four bases open. The tracks were then kept inside the
    ring, with the inputs run to the top track, until the turned stages
    replaced them.

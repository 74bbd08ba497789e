VCO layout
==========

The vco leaf (``xschem/vco.sch``) is drawn by ``layout/vco.tcl``, a Magic
script that places the kit's devices and wires them with hand-placed metal.
``make layout`` runs it in ``build/layout`` and writes ``build/layout/vco.gds``.
The GDS is never committed. ``doc/img/vco_layout.png`` shows the result.

.. image:: ../img/vco_layout.png

Floorplan
---------

The four ring stages stand in a row in the order 0, 1, 3, 2, each in its own
32 um column, and every stage is drawn by the same procedure. The bias
devices form one row to the right, below a channel of metal2 tracks (one
track a net), and a spine of metal4 lines joins the ring's supply and bias
lines to that channel.

A stage is built bottom up:

=========  ==========================================================
Level      Contents
=========  ==========================================================
tails      ``MM`` and ``ML``, 20 fingers each, with metal2 straps
cascodes   ``QCM`` and ``QCL``, two kit npn13G2 cells each
latch      ``QLA`` and ``QLB``, two cells each, bases crossed by two
           metal2 buses at different heights
main       ``QMA`` and ``QMB``, two cells each
loads      ``RN`` and ``RP``, symmetric about the stage's centre
varactors  ``MVPB``, ``MVIB``, ``MVIA`` and ``MVPA`` in one nwell with
           its ntap row on vcc
tracks     eight metal4 phase tracks at 2 um pitch
dummy      on stages 1 and 3, the copy of the clk_buf input pair
=========  ==========================================================

Each output runs on a metal3 line at the stage's centre from the latch pair
up to the dummy row, so stages 0 and 2 carry the same line up to where the
clk_buf of the level above connects. With the order 0, 1, 3, 2 no phase
link crosses more than two stage pitches, and every phase track is drawn
exactly two pitches plus 7 um long, so the eight phases see the same track
length. The two edge tracks have one neighbour less.

Devices
-------

The npn13G2 devices are the kit's cell from ``sg13g2_pr.gds``, read with
``gds readonly true``. The cell is Nx=1, so an Nx=2 device is two cells in
parallel, which LVS merges back into one. The MOS devices and resistors come
from the kit's Magic generators with their own vias switched off, so every
via above the contacts is drawn by the script.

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
``dummy_nmos``                w=4u l=0.5u ng=2 m=15       nf=30, w=2u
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
reference.

====================  ======================================
Check (run of 14:50)  Result
====================  ======================================
DRC                   no violation
LVS                   96 devices and 16 ports match
Extraction            1228 fF of wiring, capacitance only
Area                  29626 um2
====================  ======================================

Wiring capacitance of each ring output from the same extraction (fF):

=====  =====  =====  ======================  ==========  ==========
Stage  p      n      between p and n         p to vss    n to vss
=====  =====  =====  ======================  ==========  ==========
0      21.7   22.0   3.99                    7.9         7.6
1      23.0   23.4   4.25                    7.7         7.4
2      22.1   22.0   3.99                    6.6         7.6
3      23.0   23.0   4.27                    7.7         9.0
=====  =====  =====  ======================  ==========  ==========

The outputs agree within 8%. Most of each total is the metal3 output line,
the phase track and the next stage's input line. The first layout drew these
ring wires 0.4 and 0.5 um wide and gave 23.1 to 24.9 fF an output.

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
                                               (present)   (first)
=========  ==========  ==========  ==========  ==========  ==========
tt         6.38        11.44       4.25        7.70        7.54
slow       5.23        9.06        3.64        6.34        6.22
slow_cold  5.20        9.27        3.50        6.30        6.17
fast       7.35        13.36       4.65        8.58        8.37
=========  ==========  ==========  ==========  ==========  ==========

The extracted columns are from ``signoff run signoff/vco.toml`` at 14:50
(present layout, 427 s for the four corners) and at 14:25 (first layout,
whose slow_cold figure came from ``signoff sim signoff/vco.toml range
--corner slow_cold`` once the run was lengthened to 2 ns). The schematic
columns are from ``signoff sim signoff/vco.toml range --corner C
--schematic`` (50 to 60 CPU-s a corner, tt with the first 1.5 ns run).

The drawn ring misses 8.3 GHz at tt, slow and slow_cold (see Design
failures), and meets 7.7 GHz at the low end at every corner. The model bench
with the first layout's extracted vco (``signoff sim signoff/waira.toml model
--corner tt``, 623 CPU-s) stopped at its coverage step, because no band holds
8 GHz: code 0 spans 4.17 to 4.87 GHz and code 7 6.93 to 7.55 GHz. The lane was not run with the extracted vco, because that
run costs more than an hour and is left for a later run. Until the drawn
ring holds 8 GHz, the model, lane and demux benches of waira's own
configuration keep the schematic vco, and the drawn one is judged only by
its own configuration.

Layout fault
------------

``tests/faults/vco_reference_res.patch`` draws ``RC0`` 0.8 um long instead of
1.8 um. In the runs of 14:25 and 14:50 LVS refused it (``XRC0 is rppd W=1 L=1.8 in the
schematic and W=1 L=0.8 in the layout``).

Design failures
---------------

Extracted ring slower than its range
    With its wiring the ring tops out at 7.70 GHz at tt and 6.3 GHz at slow
    and slow_cold, against 11.44 GHz on the schematic at tt. The ring's own node capacitance
    is small: 24 fF from every output to ground in a scratch copy of the
    range deck (schematic, tt, not committed) already took code 7 from
    11.44 to 8.33 GHz.
    The drawn outputs carry 22 to 23 fF each, 4 fF of it between p and n.
    Narrower ring wires (0.3 um) took 1.5 fF off each output and raised the
    top by 2%, so no fix is in place. A more compact ring (stages in a square, outputs
    without the long tracks) can cut the wiring, but it cannot reach the few
    fF that slow needs, so the ring must also be sized for its wiring.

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
    Tracks padded to equal length ran past the ring into the bias spine and
    shorted p2p to the supplies, and the input lines kept the old 1 um track
    pitch, which left four bases open. The tracks now stay inside the ring,
    and the inputs run to the top track.

Event count notes
=================

``fd_count`` counts the detector's up and dn event pulses for the logic. Each
direction has one ``count_slice``, which holds a coarse count (one step every
32 events) and a fine count (one step every event), each a 4-bit Johnson code
at cmos level. Every count changes one bit a step, so the logic's two-flop
synchroniser reads either the old code or the new one.

Every figure below comes from ngspice on the schematic netlists, run with
``python3 -m waira.sim`` on the named deck in ``benches/blocks``. The event
pulses come from ideal sources at collector level behind 1 kohm, the
detector's own load resistor.

Ports
-----

================================  =========  ================================================================
Port                              Direction  Use
================================  =========  ================================================================
upp, upn, dnp, dnn                in         event pulses from ``fd`` at collector level, 15 fF of wire each
coarse_en                         in         cmos, high while searching; low stops the coarse prescaler
cnt_rst                           in         cmos, active high, asynchronous; every count to 0000
up_c0 to up_c3, dn_c0 to dn_c3    out        coarse counts, events/32, Johnson code
up_f0 to up_f3, dn_f0 to dn_f3    out        fine counts, single events, Johnson code
nbias                             in         bias reference, 100 uA a unit
vcc, vdd, vss                     supply     2.5 V (event followers, toggle, converter followers), 1.2 V
================================  =========  ================================================================

The architecture's bus names fd_up_c[3:0] and so on map to these ports bit by
bit (up_c0 is fd_up_c[0]).

Design
------

A slice takes its event pair through two npn13G2 followers (0.1 mA each) to
follower level, which clocks a CML toggle, a master-slave latch pair with
inverting feedback at 0.4 mA a latch and 750 ohm loads. The slave is open
while the event pulse is high, so the toggle output t changes once an event.
``cml2cmos`` converts t to cmos, and t clocks two counts:

* The fine count is ``johnson4``, whose flip-flops (``cmos_detff``) take
  their inputs on both edges of t, so it steps once an event.
* The coarse count is a second ``johnson4`` behind five ripple toggles
  (``cmos_tff``) on t, so it steps on every edge of t/32, once every 32
  events. The first toggle's clock is t and coarse_en (a nand and an
  inverter).

The first divide-by-two is CML, as the architecture asks, and it is shared by
both counts, because a cmos count cannot take a 62.5 ps event pulse. As a
consequence coarse_en stops only the cmos prescaler and the coarse count. The
CML toggle and its converter stay on for the fine count in lock.

Johnson code
~~~~~~~~~~~~

The counting cycle, with q0 first, is 0000, 0001, 0011, 0111, 1111, 1110,
1100, 1000. q3 takes not q0, q2 takes q3 and q0 takes q1. q1 takes
q2 and (q1 or q3) in place of q2, which leaves the eight codes of the
cycle as they are and sends every stray code back to the cycle. The paths
below follow from the next-state equations (enumerated), and
``fd_count_stray`` checks them in transistors.

==========  ======  ==========================================
Start code  Events  Path
==========  ======  ==========================================
0010        1       0010 0001
0100        3       0100 1001 0010 0001
0101        5       0101 1011 0110 1101 1010 0000
0110        3       0110 1101 1010 0000
1001        2       1001 0010 0001
1010        1       1010 0000
1011        4       1011 0110 1101 1010 0000
1101        2       1101 1010 0000
==========  ======  ==========================================

cnt_rst forces every latch output of both counts and of the prescaler high,
which reads 0000 at the counts. In ``cmos_tff`` the inverter sits between
master and slave, so the reset state holds whether the toggle's clock is high
or low when cnt_rst falls, and the coarse count does not step at release.

Cells
~~~~~

==============  ===============================================================================
Cell            Content
==============  ===============================================================================
cmos_latch      transmission-gate latch, inverting, nand with rstb, minimum keeper
cmos_detff      two cmos_latch open on opposite clock levels, a mux that selects the holding one
cmos_tff        master and slave cmos_latch with an inverter between them, toggles on the rise
johnson4        four cmos_detff, the q1 correction (oai21 and inverter), clock and reset buffers
count_slice     event followers, CML toggle, cml2cmos, fine and coarse counts, clock gate
fd_count        up and dn slices, input wire estimates
==============  ===============================================================================

In ``johnson4`` ck is clk through two inverters and ckb is the first
inverter's output through a pass gate that is always on, so that both reach
the latches within 19 ps of each other at tt.

Benches
-------

``fd_count_tran`` drives 131 events on each direction, one every 3 UI
(187.5 ps), the fastest rate of the plan (one event in three data edges at
16 Gb/s). Each pulse is 1 UI wide with 10 ps edges and 300 mV swing, dn 1 UI
after up, and every event line also carries one ``fd_pump`` input follower.
Both directions run at that rate together, which is twice the plan's total,
so the supply figure is an upper bound. cnt_rst is released at 0.55 ns and
the first event comes at 1 ns. coarse_en falls before event 85, and the last
46 events test that the coarse counts then stand still. Each output carries
3 fF.

The deck samples every count once an event, each direction half an event gap
away from its own fine updates (placed by the measured latency), and once
32 UI after the last event. The counts may lag the events by a few samples, but once a count
has moved it must step by exactly one code a sample. A coarse count must step
every 32 samples and not at all after coarse_en falls (8 samples of latency
allowed). Every sample must be a code of the cycle, every count must read
0000 before the first event, and the fine counts must end at 131 mod 8 = 3. The
deck prints the failures it found (fine_bad, coarse_bad), the number of coarse
steps, the final fine codes, the supply current of the block over the first
85 events, and the time from the first event to the fine count's first step.

``fd_count_stray`` holds four copies of ``fd_count``, each fine count started
by ``.ic`` on its latches in one of the eight stray codes, with cnt_rst low and
coarse_en low. Every CML toggle is also started resolved, because a toggle left
balanced at the operating point gave its converter an edge at the start and
stepped the count before the first event. The deck drives 10 events a
direction, one every 8 UI (500 ps), a rate at which the fine count steps on
every event at tt. It prints the start code, the number of code changes until
each count is on the cycle, and the worst of them, and after its return a
count must step by one a sample. Only the fine counts are started off the
cycle, because the coarse counts are the same cell and would need 32 events a
step.

The checks are in the decks' control blocks. ``tests/test_fd_count_checks.py``
runs both control blocks on ideal bit waveforms with known answers: correct
counts, a missed event, a reversed bit order, a stray code, coarse steps 31
and 16 events apart, a coarse step while stopped, a missing output, and stray
starts that return or never return.

Step limit
~~~~~~~~~~

Both decks run at a 2 ps step limit with a 1 ps output step. No finer or
coarser run has been compared yet, so the limit is not chosen by measurement,
and the figures below carry that caveat. The comparison (2 ps against 1 ps on
both decks, then 4 ps if 2 ps agrees) is still to run.

Results
-------

All runs are schematic, at a 2 ps step limit. The CPU seconds are those of
the ngspice process as ``waira.sim`` prints them. The first version of
``fd_count_tran`` sampled both directions 0.1 UI before each up event, and its
event sources did not stop after event 131, so its final fine codes are not
meaningful. Its coarse checks and its latency and supply figures are measured
as in the present deck.

=======================  ======  ===================================================================  ======
Run                      Corner  Figures                                                              CPU s
=======================  ======  ===================================================================  ======
fd_count_tran, first     tt      every count 0000 after reset; coarse steps 32 events apart on up     561
version                          and dn, none after coarse_en fell; fine counts step once every two
                                 events, no code off the cycle; 4.82 mA; fine latency 476 ps (up),
                                 479 ps (dn)
fd_count_tran, first     slow    no coarse step on either direction; dn fine count never moved; up    557
version                          fine latency 898 ps; 3.50 mA (2.64 vcc, 0.86 vdd)
fd_count_stray           tt      every stray code returned after the events of the table above (0010  708
                                 1, 0100 3, 0101 5, 0110 3, 1001 2, 1010 1, 1011 4, 1101 2), and
                                 every count then stepped once an event (one every 8 UI); fine
                                 latency 429 ps (up), 421 ps (dn)
fd_count_tran            tt      every count 0000 after reset; coarse steps 32 events apart on up     619
                                 and dn, none after coarse_en fell; fine counts end at 2 (66 of 131
                                 events, expected 3), no code off the cycle (fine_bad 129,
                                 coarse_bad 0); 4.82 mA; fine latency 476 ps (up), 479 ps (dn)
=======================  ======  ===================================================================  ======

fd_count_tran has not run at fast, and fd_count_stray has run at tt only.

Design failures
---------------

Prescaler reset
~~~~~~~~~~~~~~~

In the first ``fd_count_tran`` run at tt both coarse counts read 0001 before
the first event. ``cmos_tff`` then took not q at its master, and cnt_rst set
both latch outputs high. Where a toggle's clock was high at release, its open
slave followed the master at once, so the last toggle's output fell and the
coarse count stepped on that edge. The inverter now sits between master and
slave, which makes the reset state self-consistent at either clock level, and
the rerun read 0000 on every count before the first event.

Overlapping clock phases
~~~~~~~~~~~~~~~~~~~~~~~~

``johnson4`` first made ckb with one inverter and ck from ckb with a second.
In a cell run of ``johnson4`` alone at tt (ideal clock, not kept as a bench)
ck rose 60 ps after ckb fell, so both latches of a ``cmos_detff`` were open
together, and the clock-to-q3 delay was 216 ps. ckb now passes the first
inverter's output through an always-on pass gate sized against the second
inverter, and the clock buffers were widened. The skew fell to 19 ps and the
delay to 172 ps. The same cell run counted every step with the clock at
750 ps (2.7 G steps/s) and missed steps at 500 ps (4 G steps/s).

Fine count at the fastest event rate (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At one event every 3 UI the fine count must step every 187.5 ps. Its path
from a t edge through the clock buffers, the output mux and inverter, the q1
correction gate and the next latch takes about 270 ps at tt, so
``fd_count_tran`` sees the fine counts step on one edge of t only, once every
two events. The codes stay on the cycle. At one event every 8 UI
(``fd_count_stray``, tt) every fine count steps on every event. The
architecture reads the fine count only where the coarse count stands still,
so acquisition does not rely on it at this rate, but the count does not meet
the rate asked of it. A
faster fine count needs flops that take q1 and q3 on the rising edge of t and
q0 and q2 on the falling edge (no output mux), or its first two stages in CML.

Supply current (open)
~~~~~~~~~~~~~~~~~~~~~

Over the first 85 events of ``fd_count_tran`` at tt the block drew 2.77 mA
from vcc and 2.05 mA from vdd, 4.82 mA in all against the 4 mA budget while
searching. Without events it draws about 3.57 mA (the event followers,
toggles and converter followers on vcc, the two converter tails on vdd), and
each direction at the fastest rate adds about 0.6 mA on vdd. A search with
one direction at that rate therefore needs about 4.2 mA. Cutting the toggle
latches to 0.3 mA (1 kohm loads) saves 0.4 mA, if the toggle still resolves a
62.5 ps event at slow, which it does not do at 0.4 mA yet (see below).

Coarse count at slow (open)
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``fd_count_tran`` at slow (first version of the deck, 2 ps) ran to its end,
and ``waira.sim`` reported it as failed because the dn latency measure found
no fine step. Neither coarse count stepped in 131 events, the dn fine count
never moved,
and vdd drew 0.86 mA, about the converters' standing current. The toggles or
their converters therefore do not follow one event every 3 UI at slow. The
cause is not yet isolated. Candidates are the toggle latches (0.4 mA into
750 ohm, with the npn13G2 transit time 1.35 times longer at slow) against an
event pulse of 62.5 ps that reaches the toggle's clock pair through the 1 kohm
detector load and two followers, and ``cml2cmos``, drawn for the 2 GHz
demultiplexer, at 2.7 GHz at slow.

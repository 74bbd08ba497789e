Logic flow
==========

The logic (``waira_logic``, ``rtl/*.sv``) is placed and routed by the kit's
stock OpenROAD flow scripts (ORFS under ``$FLOW_HOME``, platform
ihp-sg13g2). ``flow/run.sh`` calls the stock Makefile with
``flow/config.mk`` and ``flow/constraint.sdc`` and writes into
``build/flow``. Synthesis, floorplan, placement, clock tree, global and
detailed routing and the final reports are the stock scripts. The project
adds its own track grid, global-route layer adjustments, cell padding and a
short report of each corner's slack after the final extraction.

The stock flow reads the SystemVerilog itself. With
``SYNTH_HDL_FRONTEND = slang`` the synthesis script calls Yosys's built-in
``read_slang`` on every file of ``rtl/``, as ``make lint`` does, so no
netlist is converted beforehand.

Floorplan and settings
----------------------

=======================  ==================================================================
Setting                  Value
=======================  ==================================================================
die                      547.6 x 547.6 um, core from the 35% utilisation of the synthesised cells
core utilisation         35% after synthesis (91,990 um2 of cells in 261,355 um2 of core)
placement density        0.55
cell padding             one site (0.48 um) on each side of every cell, in global and
                         detailed placement
clk_logic                5.0 ns (200 MHz), port clk_logic
clk_word                 2.5 ns (400 MHz), port clk_word, rising edges aligned with clk_logic
clock uncertainty        0.05 ns
corners                  slow (sg13g2_stdcell_slow_1p08V_125C) and fast (sg13g2_stdcell_fast_1p32V_m40C)
derate                   0.95 early and 1.05 late on every cell and net
repair margins           0.05 ns for setup and hold
clock tree               at most 8 sinks a cluster (the Liberty fanout limit), buffers every 100 um
tracks                   0.48 um in x and 0.42 um in y on Metal1 to Metal5, the cells' own grid
routing layers           Metal2 to Metal5 for signals
global route             layer adjustment 0.7 on Metal2, 0.5 on Metal3, 0.3 on Metal4 and Metal5
pin access               found once in the global route step, reused by the detailed route
                         (``-no_pin_access``)
fill                     sg13g2_fill_1 and sg13g2_fill_2, no decap cells
threads                  2 (``NUM_CORES``), or WAIRA_FLOW_CORES
=======================  ==================================================================

Each of ``CORNERS = slow fast`` is read with its own Liberty, so timing
repair and the reports see both corners in one session. Synthesis maps
with the typical Liberty and an ABC target of 2.5 ns, the faster clock.

The padding, the low utilisation and the layer adjustments serve the
detailed route. With abutting cells at 45% utilisation the pin access
search worked on whole rows of neighbouring pins, and the first three
detailed-route iterations ended with 2318, 1070 and 1022 violations, nearly
all Metal2 spacing and shorts. The padding keeps neighbouring cells' pins
apart, and the adjustments leave more of Metal2 and Metal3 to pin access,
so that the global route sends more of the wiring to Metal4. The iterations
now end with 1115, 162 and 96 violations (see Results).

Constraints
-----------

=======================================  ===========  =========================================
Ports                                    Clock        Budget outside the block
=======================================  ===========  =========================================
data[63:0]                               clk_word     0.5 ns max, 0 min
address, write_data, write_enable        clk_logic    1.0 ns max, 0 min
every output                             clk_logic    1.0 ns max, 0 min, 10 fF load
fd_up_c, fd_dn_c, fd_up_f, fd_dn_f,      none         2.5 ns max delay without clock latency,
vi_low, vi_high                                       no hold check
rst_n                                    none         false path
=======================================  ===========  =========================================

Inputs are driven by sg13g2_buf_4. The count and flag inputs change at any
time and enter two-flop synchronisers, so they are bounded by a maximum
delay rather than timed against a clock. Reset is asserted asynchronously
and released through ``reset_sync`` in each domain, and recovery and removal
from the two synchronised resets are timed. The paths from clk_word to
clk_logic in ``word_capture`` are timed as synchronous, with the 2.5 ns
of the faster clock.

Bench
-----

``python3 -m waira.flow`` (bench ``flow`` in the models configuration,
``make flow`` by hand) empties its work folder, runs ``flow/run.sh`` and
prints:

=====================  ============================================================================
Figure                 Source
=====================  ============================================================================
setup_slack_ns         worst setup slack of the two corners, from ``6_corner_slack.rpt``
hold_slack_ns          worst hold slack of the two corners, from the same report
route_violations       violations after the last detailed-route iteration (``5_2_route.log``),
                       which must equal the entries of ``5_route_drc.rpt``
setup_slack_slow_ns    and the same for each check and corner on its own
cpu_s, wall_s          CPU of the flow's processes and wall time of the bench
=====================  ============================================================================

The slack report is written by ``flow/corner_slack.tcl`` in the final
report step, after extraction with the platform's RCX rules. It takes the
worst path of each corner from ``find_timing_paths -corner``, because the
stock reports give only the worst over both corners. The bench exits
non-zero and prints no figure when the flow fails, or when a report is
missing, empty, garbled or lacks a corner or a check.

Results
-------

The figures come from two runs of the flow bench on commit d620caf, whose
RTL and flow sources this note describes: ``python3 -m waira.flow`` with
WAIRA_FLOW_CORES=2 (started 21:21:38 UTC) and with WAIRA_FLOW_CORES=1
(started 21:32:10 UTC), on a shared machine with a load average of 7 to 11
on 8 cores. Slack is OpenSTA's on the routed layout with the platform's RCX
parasitics and the 5% derate, at 200 MHz (clk_logic) and 400 MHz
(clk_word). Both runs gave the same figures.

=================================================  =====================================================
Figure                                             Value
=================================================  =====================================================
setup_slack_ns (worst of the two corners)          +0.324 ns, at slow
setup slack at fast                                +1.509 ns
hold_slack_ns (worst of the two corners)           +0.055 ns, at fast
hold slack at slow                                 +0.197 ns
route_violations                                   0 (1115, 162, 96, 3, 3, 0 after iterations 0 to 5)
cells after synthesis                              5,842 (91,990 um2), 858 of them flip-flops
cell area in the routed block                      109,004 um2, 42% of the core
hold buffers                                       302, on the data inputs and the word capture
global route use, Metal2 / Metal3 / Metal4         51.4% / 32.2% / 12.3% of the adjusted capacity,
                                                   18.1% over all layers, no overflow
=================================================  =====================================================

Setup and hold are met at both corners, and the route is clean. The
specification's row flow_setup_slack is met with 0.32 ns to spare at the
slow corner.

The picture of the routed block (``doc/img/flow_final.png``) is made by
``make flow-image`` from ``6_final.gds`` with KLayout in batch, here from
the two-thread run.

Cost
----

Both runs of the Results section on commit d620caf, CPU seconds of each
step from the stock logs.

=====================================  =============  =============
Step                                   Two threads    One thread
=====================================  =============  =============
synthesis (Yosys, slang, ABC)          25             26
floorplan, tap cells, power grid       11             12
placement                              93             66
clock tree and its timing repair       29             21
global route, pin access included      77 (39)        58 (29)
detailed route                         708            798
fill, final extraction and reports     52             52
whole bench (``cpu_s``)                1029           1068
wall time of the bench (``wall_s``)    620 s          1080 s
=====================================  =============  =============

The detailed route's iterations 0 to 5 took 203, 159, 116, 18, 5 and 178
CPU seconds on two threads (236, 200, 135, 21, 6 and 174 on one). The last
of them (stubborn tiles) cleared the last 3 violations. Two threads cut the
wall time by 43% for no more CPU, so the flow takes two threads by default.
The bench does not fit the 10 CPU minutes that the architecture
(Simulation cost) allots to it, because the detailed route alone takes
more. Its ``minutes`` (13) is the two-thread run's wall time plus a quarter.

Two sites of padding, density 0.60 and 0.7 on Metal3 (d3e8d05) were also
tried. The iterations ended with 1033, 94, 75, 4, 3, 3 and 0 violations,
setup slack rose to +0.469 ns at slow (+1.498 at fast, hold +0.202 and
+0.054 ns), and the run took 980 CPU-s and 988 s on one thread (the stock
Makefile from a copy of the configuration) but 1131 CPU-s and 667 s on two
(flow bench). Runs on this shared machine differ by about a tenth in CPU
time, so these settings cost no less, and the flow keeps one site.

Design failures
---------------

Incremental global route stops on a lightly used grid
    In the first run, the incremental global route after the post-route
    timing repair stopped with GRT-0116 (congestion), although the global
    route before the repair used 18% of the routing resources with no
    overflow, and the repair had added only 145 buffers. Fix:
    ``SKIP_INCREMENTAL_REPAIR = 1``. Timing repair then ends after the clock
    tree (setup and hold with the 0.05 ns margins, on placement
    parasitics), and the routed design is only reported.

Synchroniser inputs counted as unconstrained
    The stock ``check_setup`` counted 18 unconstrained endpoints, the first
    stages of the synchronisers on the count and flag inputs, because a
    maximum delay from an unclocked port gives the path no clock. Fix: the
    inputs get a zero input delay on clk_logic, which the maximum delay
    then overrides, and ``check_setup`` is clean.

Setup missed at 200 MHz at the slow corner
    The routed logic of f0391db missed setup by 1.61 ns at the slow corner
    (flow bench, 45% utilisation, density 0.65). The worst path ran from
    ``word`` through the edge XOR and the seven-level adder tree of
    ``ones_count`` into ``transitions``, about 25 cells. The checker's
    mismatch count, the sequencer's window sums and compares and the
    32-bit error adder missed too. No flow setting gains 1.6 ns on a 5 ns
    path. Fix: the RTL is pipelined (Logic note, Latency). Each 128-bit
    count has two registered stages, the sequencer takes registered event
    steps, works its running compares in five bits and decides at a
    window's end on registered totals, and the error total and the event
    totals add in two halves.

Bus decode behind hold buffers
    After the first pipelining (a35aa4e, run with 40% utilisation and
    density 0.55, stopped in the detailed route), the clock tree's repair
    left +0.08 ns of setup slack at slow on placement parasitics, on the
    checker's sync compare, which started from a decode of the mode
    register. The paths from address to read_data and to the control
    register had +0.11 to +0.35 ns and went through 2.0 to 2.8 ns of hold
    delay cells, because the bus ports have a zero minimum delay and the
    clock arrives about 1 ns late at the flip-flops. The event totals' 16-bit
    adders had +0.16 ns. Fix: the bus is registered at the port, the event totals
    add in two halves, and the checker registers its polynomial select.

Pin access and detailed route took most of the run
    Before the pipelining, the pin access search took about 270 CPU seconds
    in the global route step and the same again in the detailed route (one
    thread), and the detailed route took 2891 of the bench's 3608 CPU
    seconds (949a509, three threads). Cause: abutting cells
    form long rows whose pin patterns are searched together, the detailed
    route repeats the search, and the global route put most wires on
    Metal2 and Metal3 (37.7% and 29.2%), where the pins are. Fix: one site
    of padding each side of every cell and 35% utilisation (pin access
    32 CPU seconds, run of f92bc19), the detailed route reusing the global
    route's access points, and layer adjustments of 0.7 and 0.5 on Metal2
    and Metal3. With the padding alone (f92bc19, one thread) the detailed
    route took 893 CPU seconds and the bench 1183, and the adjustments
    brought the detailed route to 708 (d620caf, two threads).

Transition count slow with the padding
    With the padding the cells spread, and the second stage of the
    transition count (the sum of sixteen octet counts) became the worst
    path, +0.138 ns of setup slack at slow (f92bc19, routed). Fix: the first
    stage counts sixteen bits, and the second sums eight counts. The worst
    path at slow then had +0.324 ns (d620caf).

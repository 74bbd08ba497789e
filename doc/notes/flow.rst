Logic flow
==========

The logic (``waira_logic``, ``rtl/*.sv``) is placed and routed by the kit's
stock OpenROAD flow scripts (ORFS under ``$FLOW_HOME``, platform
ihp-sg13g2). ``flow/run.sh`` calls the stock Makefile with
``flow/config.mk`` and ``flow/constraint.sdc`` and writes into
``build/flow``. Synthesis, floorplan, placement, clock tree, global and
detailed routing and the final reports are the stock scripts. The project
adds its own track grid, global-route layer adjustment and a short report
of each corner's slack after the final extraction.

The stock flow reads the SystemVerilog itself. With
``SYNTH_HDL_FRONTEND = slang`` the synthesis script calls Yosys's built-in
``read_slang`` on every file of ``rtl/``, as ``make lint`` does, so no
netlist is converted beforehand.

Floorplan and settings
----------------------

=======================  ==================================================================
Setting                  Value
=======================  ==================================================================
die                      483.0 x 483.0 um, core from the 45% utilisation of the synthesised cells
core utilisation         45% after synthesis (90,319 um2 of cells in 199,540 um2 of core)
placement density        0.65
clk_logic                5.0 ns (200 MHz), port clk_logic
clk_word                 2.5 ns (400 MHz), port clk_word, rising edges aligned with clk_logic
clock uncertainty        0.05 ns
corners                  slow (sg13g2_stdcell_slow_1p08V_125C) and fast (sg13g2_stdcell_fast_1p32V_m40C)
derate                   0.95 early and 1.05 late on every cell and net
repair margins           0.05 ns for setup and hold
clock tree               at most 8 sinks a cluster (the Liberty fanout limit), buffers every 100 um
tracks                   0.48 um in x and 0.42 um in y on Metal1 to Metal5, the cells' own grid
global route             layer adjustment 0.3 on Metal2 to Metal5
fill                     sg13g2_fill_1 and sg13g2_fill_2, no decap cells
threads                  every core (``NUM_CORES`` from nproc, or WAIRA_FLOW_CORES)
=======================  ==================================================================

Each of ``CORNERS = slow fast`` is read with its own Liberty, so timing
repair and the reports see both corners in one session. Synthesis maps
with the typical Liberty and an ABC target of 2.5 ns, the faster clock.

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

The figures come from one run of the flow bench
(``python3 -m waira.flow --out build/flow`` on commit f0391db, whose flow sources this note describes,
started at 14:19:46 UTC). Slack is OpenSTA's on the routed layout with
the platform's RCX parasitics and the 5% derate, at 200 MHz (clk_logic)
and 400 MHz (clk_word).

=================================================  =====================================================
Figure                                             Value
=================================================  =====================================================
setup_slack_ns (worst of the two corners)          -1.611 ns, at slow
setup slack at fast                                +1.338 ns
hold_slack_ns (worst of the two corners)           +0.054 ns, at fast
hold slack at slow                                 +0.201 ns
route_violations                                   0 (2318, 1070, 1022, 27, 0 after iterations 0 to 4)
shortest clk_logic period at slow                  6.61 ns (151 MHz)
cells after synthesis                              6,061 (90,319 um2)
cell area in the routed block                      114,928 um2, 58% of the core
global route use, Metal2 / Metal3 / all layers     37.7% / 29.2% / 18.2%, no overflow
=================================================  =====================================================

Hold is met at both corners and the route is clean. Setup misses at the
slow corner, because of the RTL (see Design failures). With the parasitics
estimated from the global routes the same database gave -2.258 ns of setup
slack at slow, so the global-route estimate is about 0.65 ns pessimistic
here.

On the global-routed database (``5_1_grt.odb``, read by
``flow/corner_slack.tcl`` in a separate session) 165 endpoints missed setup
at the slow corner. The worst of each register group was:

=====================================  =======  =========
Register group                         Bits     Worst, ns
=====================================  =======  =========
transitions                            7        -2.258
prbs.word_errors                       7        -1.473
acquisition.net                        14       -0.963
acquisition.band                       3        -0.819
acquisition.fine_total                 14       -0.787
acquisition.coarse_total               8        -0.784
acquisition.transition_total           17       -0.784
acquisition.timer                      12       -0.742
acquisition.stage_cycles               12       -0.688
acquisition.state                      3        -0.658
prbs.errors                            30       -0.496
other sequencer and checker registers  12       -0.097 to -0.435
control event totals                   28       -0.098 to -0.299
=====================================  =======  =========

The picture of the routed block (``doc/img/flow_final.png``) is made by
``make flow-image`` from ``6_final.gds`` with KLayout in batch.

Cost
----

signoff starts its benches in the order in which the specification's rows
name them, so the flow starts after the lane, model, offset, demux, monitor
and logic benches have taken their cores, and it runs last. On one thread
it would have ended about 110 minutes into CI. It now takes as many threads
as the machine has cores, which the transistor benches have mostly freed by
then. With three threads beside the four lanes of a CI run (bench run of
the flow of 949a509 with WAIRA_FLOW_CORES=3, 17:15 to 17:39) it took 3608 CPU
seconds and 1444 s of wall time, and gave the same figures as on one
thread: setup slack -1.6105 ns at slow and +1.338 ns at fast, hold slack
+0.2009 ns at slow and +0.0542 ns at fast, 0 route violations.

On one thread, every step ran close to 100% of one core, and the bench took
3501 CPU seconds and 3510 s of wall time.

=====================================  =========
Step                                   Seconds
=====================================  =========
synthesis (Yosys, slang, ABC)          32
floorplan, tap cells, power grid       18
placement                              83
clock tree and its timing repair       137
global route (270 s of pin access)     316
detailed route, pin access             270
detailed route, iterations 0 to 4      883, 759, 675, 225, 1
fill, final extraction and reports     45
=====================================  =========

Detailed routing takes 42 of the 58 minutes, mostly in its first three
iterations, which end with 1000 to 2300 violations, nearly all Metal2
spacing and shorts, on a global route with no overflow. The bench
therefore does not fit the 10 CPU minutes that the architecture
(Simulation cost) allots to it. Its ``minutes`` (75) is the measured wall
time plus a quarter.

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

Setup misses at 200 MHz at the slow corner
    The routed logic misses setup by 1.61 ns at the slow corner with the
    5% derate, so clk_logic closes at about 151 MHz there. The worst path
    runs from ``word`` in ``word_capture`` through the edge XOR of
    ``waira_logic`` and the seven-level adder tree of ``ones_count``
    (128 bits) into ``transitions``, about 25 cells, most of them xor2 and
    xnor2 at 0.2 to 0.4 ns each at the slow corner. On the global-routed
    database the checker's mismatch count (``prbs.word_errors``, another
    ``ones_count``) missed by 1.47 ns, the sequencer's window counts and
    compares by up to 0.96 ns and the 32-bit saturating error adder by
    0.50 ns, against 2.26 ns for the worst path. The post-placement and
    post-clock-tree repairs (sizing, buffering and pin swaps, with the whole
    negative slack in scope) left the worst path at -1.40 ns before routing.
    No flow setting gains 1.6 ns on a 5 ns path, so the fix lies in the RTL
    (a register after the edge XOR and one inside each 128-bit count, and a
    shorter compare path in the sequencer). Open.

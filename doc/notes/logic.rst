Logic
=====

The logic is synthesisable SystemVerilog under ``rtl/``, with ``waira_logic``
as its top. It runs on clk_logic, the VCO divided by 64, and captures the
64-bit word on clk_word, which runs at twice that rate with its rising edges
aligned to clk_logic. Two words are widened to 128 bits (the earlier word in
bits 63:0, so the first bit received is bit 0). The word feeds a PRBS checker
and a transition count, four readers turn the frequency detector's Johnson
counts into event counts, and the acquisition sequencer drives the band code,
the pumps and the vf trims. A register block on a synchronous parallel bus
holds control and status.

Reset is asserted asynchronously and released synchronously. ``rst_n`` clears
every flip-flop at once, and a two-flop synchroniser in each clock domain
releases it on a clock edge. Every output is a register with a reset value,
so it is defined from the first clock after reset.

==============  =====================  =======================================================
Module          Clock                  Function
==============  =====================  =======================================================
reset_sync      clk_word, clk_logic    reset release synchroniser, one a clock domain
word_capture    clk_word, clk_logic    two clk_word words into one 128-bit word on clk_logic
johnson_reader  clk_logic              two-flop synchroniser, Johnson decode, events a cycle
prbs_checker    clk_logic              self-seeding PRBS7 and PRBS31 checker, saturating count
sequencer       clk_logic              acquisition sequencer and vi tracking
registers       clk_logic              control, status and counts on the parallel bus
event_total     clk_logic              saturating 16-bit event total for the register block
ones_count      clk_logic              ones of 128 bits, octet counts and their sum in two stages
==============  =====================  =======================================================

Ports
-----

===================  =========  ==========================================================
Port                 Direction  Meaning
===================  =========  ==========================================================
clk_word             in         word clock, 2x clk_logic, rising edges aligned
clk_logic            in         logic clock, VCO/64 (75 to 190 MHz over bands and corners)
rst_n                in         reset, low active, asynchronous assertion
data[63:0]           in         demultiplexed word on clk_word, first bit in data[0]
fd_up_c, fd_dn_c     in         coarse event counts (events/32), 4-bit Johnson, asynchronous
fd_up_f, fd_dn_f     in         fine event counts (single events), 4-bit Johnson, asynchronous
vi_low, vi_high      in         vi window flags from vi_mon, asynchronous
address[3:0]         in         register address
write_data[7:0]      in         register write data
write_enable         in         writes write_data to address on the edge after the one
                                that samples it
read_data[15:0]      out        register at the address sampled two edges before
word[127:0]          out        widened word, first bit in bit 0
band[2:0]            out        VCO band code
fd_en, pd_en         out        frequency and phase pump enables
vf_preset            out        pulls vf to the search level
fd_trim_up           out        one-cycle pulse, steps vf up by about 0.73 mV at tt
fd_trim_dn           out        one-cycle pulse, steps vf down by about 0.30 mV at tt
lock, failure        out        sequencer in LOCKED or FAILED
===================  =========  ==========================================================

The Johnson codes count 0000, 0001, 0011, 0111, 1111, 1110, 1100, 1000
(bit 0 sets first). Each code changes one bit an event, so the synchroniser
reads either the old code or the new one. A reader takes the difference of
the decoded positions modulo 8 each clk_logic cycle. A code off the counting
cycle, or an unknown one, reads as no event and leaves the reference where it
was, and the first valid code after reset only sets the reference. A counter
that powers up on its second cycle therefore counts nothing until its own
feedback has brought it back.

Register map
------------

=======  ===========  ======  ================================================================
Address  Name         Access  Bits
=======  ===========  ======  ================================================================
0x0      CONTROL      rw      0 restart (pulse, reads 0), 1 clear errors (pulse, reads 0),
                              3:2 checker mode (0 off, 1 PRBS7, 2 PRBS31, reset 2),
                              4 band override enable, 7:5 band override (reset 4)
0x1      STATUS       r       2:0 state, 3 lock, 4 failure, 6:5 failure cause
                              (1 no data, 2 no frequency lock, 3 no phase lock),
                              9:7 band, 10 checker synchronised, 11 slip seen in lock
0x2      ERRORS_LOW   r       checker errors 15:0
0x3      ERRORS_HIGH  r       checker errors 31:16, the count saturates at 2^32 - 1
0x4      COARSE_UP    r       coarse up events since reset or restart, saturating at 2^16 - 1
0x5      COARSE_DOWN  r       coarse down events, as COARSE_UP
0x6      FINE_UP      r       fine up events, as COARSE_UP
0x7      FINE_DOWN    r       fine down events, as COARSE_UP
0x8      ACQUISITION  r       clk_logic cycles from reset or restart to lock or failure
other    none         r       0
=======  ===========  ======  ================================================================

A restart sends the sequencer back to PRESET and clears the event totals,
the acquisition count and the checker's errors. With the band override
enabled the search is skipped and the override code is used from PRESET on.

Checker
-------

The checker holds the 31 newest bits of the sequence and predicts the next
128 (b[n] = b[n-31] xor b[n-28] for PRBS31, b[n] = b[n-7] xor b[n-6] for
PRBS7, as ``waira.prbs``). Each predicted bit is computed as the parity of a
constant set of held bits, so the PRBS7 recurrence does not chain through the
word. Out of sync the checker loads the newest 31 bits of the word and is
synchronised when the next word matches the prediction from a non-zero seed,
so a dead line never synchronises. In sync it runs from its own state, and
each mismatched bit adds exactly one error. Four words in a row with more
than 32 mismatches each drop sync, and a change of mode drops sync. The
mismatches are registered and counted in two stages (sixteen octet counts,
then their sum), and the count is added to the error total in the cycle after
that. A clear discards the words still in these stages.

The error total and the four event totals are added in two halves. The low
half takes the sum, and the high half takes its carry one cycle later, so a
read in that cycle can find the high half one short. A total that would pass
its maximum holds every bit at one until it is cleared.

Sequencer
---------

Windows and time-outs are counts of clk_logic cycles, sized at the fastest
clock (190 MHz). The first 8 cycles of every window are not counted, so that
the synchronisers, the decode and the transition count hold no events from
the state before. The last cycle is not counted either, because the decision
at the end of a window reads the registered totals (see Latency), so a
296-cycle search window counts 287 cycles and a 776-cycle phase window 767.
During PRESET and SEARCH the clock follows the band under test. From
FREQUENCY on the VCO is near 8 GHz and clk_logic near 125 MHz.

=====  =========  ====  ======  =========  ==================================================  ======  ===========  ==========
Code   State      band  fd_en   pd_en      Exit                                                Cycles  190 MHz, us  75 MHz, us
=====  =========  ====  ======  =========  ==================================================  ======  ===========  ==========
0      PRESET     4     0       0          after its count, vf_preset on                       192     1.01         2.56
1      SEARCH     try   0       0          third window with data decides the code             296     1.56         3.95
                                           time-out after 6 windows, no data                   1776    9.35         23.68
2      FREQUENCY  best  1       1          window with the coarse net within +-1               392     2.06         5.23
                                           time-out, no frequency lock                         1568    8.25         20.91
3      PHASE      best  0       1          window with the fine net within +-2 throughout,     776     4.08         10.35
                                           fine total 256 or less, coarse total 10 or less,
                                           0.4 transitions a bit or more
                                           time-out, no phase lock                             2328    12.25        31.04
4      LOCKED     best  0       1          restart                                             none
5      FAILED     best  held    held       restart                                             none
=====  =========  ====  ======  =========  ==================================================  ======  ===========  ==========

The search is a signed bisection from code 4 for the highest code that reads
slow at the search level. A window reads slow when up exceeds down on the
coarse counts and the word carries 0.4 transitions a bit or more. Three
windows decide among the eight codes (4, then 2 or 6, then the neighbour).
A window with under 0.25 transitions a bit holds no data and is repeated.
In FREQUENCY a window restarts as soon as the running coarse net leaves
+-1, so the window that passes starts once vf has settled. In PHASE a window
restarts as soon as the fine net leaves +-2 or a total passes its limit.

The fine limit of 256 events a window is twice the model's jitter-event rate
at the slow corner's 0.55 UI eye. In lock with only the phase pump on (band 6,
seeds 1 to 3, five windows each, model), each 776-cycle window held 94 to 178
events, about 130 on average. The limit also keeps the fine count readable,
because a reader cannot tell 8 events in one cycle from none. The coarse limit
(256/32 + 2) catches a rate at which the fine count aliases.

In PHASE and LOCKED fd_en is low and vi is tracked by vf trims. While vi_high
is set, fd_trim_up pulses every fourth cycle, and fd_trim_dn likewise while
vi_low is set. In LOCKED a fine net that leaves +-2 within a 776-cycle window
sets the slip bit. vi_mon is placed in the lane and its flags reach the lane's
ports, but the lane bench runs no logic and its short run never sets them, so
no trim has been sent in a transistor run. The lane holds lock only while the
ring's drift stays within the phase loop's reach, and a slip sets the slip bit
without a new acquisition. The ramp_165k case below runs on the acquisition
model's own vi flags (at vctl +-0.2 V, where vi_mon sets its flags at +-0.1 V)
and its trim of 0.109 mV either way (Acquisition model note), so it shows the
sequencer's tracking and not the lane's.

The time to lock from a band edge is the preset, three search windows at the
clocks of the codes visited, one frequency window and one phase window after
the loops have settled, about 18 us at 125 MHz. Every case below that expects lock
locked within 17.3 to 21.6 us.

Latency
-------

The logic is pipelined for 200 MHz at the flow's slow corner (Logic flow
note). Each stage below is one
clk_logic cycle, and the sequencer's 8 uncounted cycles at the start of a
window cover the longest of them.

==========================================  ======  =========================================
From, to                                    Cycles  Stages
==========================================  ======  =========================================
event code, reader's step                   3       two synchroniser flops, decode
reader's step, sequencer's step and sum     1       registered step and sum (new)
word, transitions                           2       edge XOR and octet counts, their sum (1)
mismatch, word_errors                       2       octet counts, their sum (1)
word_errors, ERRORS_LOW                     1       low half of the total
low half's carry, high half of a total      1       high half of the total (new)
bus port, bus register                      1       address, write_data, write_enable (new)
bus register, control or read_data          1       decode or read multiplexer
==========================================  ======  =========================================

The figure in parentheses is the count before the pipelining, and the bus
gained a cycle in each direction. Windows are long and their totals are
rates, so an added cycle moves a window's counted events by at most one
cycle's worth. The testbench reads a register three edges after it sets the
address.

Testbench
---------

The testbench is cocotb on Icarus (``tests/logic/``), closed around the
acquisition model (``waira.acquisition``) with the product's curves of the
case's corner (``waira/data``), unless the case names a curve file of its own.
Each clk_logic cycle the model is stepped on the sequencer's outputs,
and its Johnson codes, vi flags and two words are driven into the RTL with the
clock period that the model returns. The model's seed is 7 and cocotb's is 1.
Every case starts from reset, writes the band override where it has one, and
runs until lock or failure, at most 6400 cycles (the slowest failure path
takes 5864). A locked case then clears the checker and runs 384 more cycles.
Acquisition time is counted from the release of reset, or from the restart
that an override write makes.

The product's fast corner tops out at about 13.4 GHz with the PTAT band_dac,
so no product curve puts a VCO at twice the rate in front of the logic. The
twice_rate case therefore runs on the frozen fast curve file of the
acquisition model's tests (``tests/cases/curves_frozen_fast.json``, the first
band_dac, whose band 7 spans 14.93 to 16.14 GHz). It stands in for a wider
extracted or mis-set oscillator, and a test of the acquisition model checks
that its band 7 still holds 16 GHz.

``make logic`` runs ``python3 -m waira.logic_bench``, which builds the RTL,
runs every case and the reset test, prints one row a case and then
``failures``, ``cases`` and ``reset_unknowns`` as ``NAME = VALUE`` lines. A
case that misses its own expected outcome is printed as MISS and counted in
``failures``. The command exits non-zero when iverilog or cocotb is missing,
when a case crashes, or when its results file is missing or garbled.
``--case NAME`` (repeatable) runs only the named cases with the reset test,
and ``--check`` makes a miss exit 1 as well.

Cases
-----

The table holds one run of ``python3 -m waira.logic_bench`` (as ``make
logic``) on the RTL of this note, with the curve files generated from the
model bench with the PTAT band_dac and vctl measured (model, schematic
curves), and the frozen wide-range fast curves for twice_rate. Cycles and
microseconds run to lock for a locked case and to the end of the run
otherwise, from reset release or from the override write. The run (RTL of
d620caf) took 339 CPU seconds at a machine load of about 7. Each case is judged by its own
expected outcome, and a lock case must also lock within 25 us and read the
PRBS31 word with no error in the 384 cycles after lock.

====================  =======  ======  ================================================  ===================  ==========================  ======  =====  ======
Case                  Finding  Corner  Set-up                                            Expected             Outcome                     Cycles  us     Result
====================  =======  ======  ================================================  ===================  ==========================  ======  =====  ======
prbs31_bottom_codes   R5       fast    start at code 0, only code 0 holds 8 GHz          lock                 lock at code 0              2328    17.32  pass
prbs31_top_codes      R5       slow    start at code 7, 8 GHz in code 5                  lock                 lock at code 5              2444    19.90  pass
prbs31_vf_low         R5       tt      start at code 0, vf at the bottom of its travel   lock                 lock at code 2              2327    18.13  pass
prbs31_vf_high        R5       tt      start at code 7, vf at the top of its travel      lock                 lock at code 2              2357    18.37  pass
no_transitions        R5       tt      transmitter sends zeros                           failure              failure, no data            1987    14.18  pass
alias_band            R5       fast    code 6 forced, vf held at 12.0 GHz (e = 0.5)      no lock              failure, no phase lock      2933    15.64  pass
twice_rate            R16      fast    code 7 forced on the frozen wide-range curves,    no lock              failure, no phase lock      3274    13.16  pass
                                       the frequency loop reaches 16 GHz
residual_8mhz         R15      tt      code 2 forced, vf held 8 MHz high, vi clamped     no lock              failure, no phase lock      3152    25.20  pass
slow_eye_jitter       R12      slow    0.55 UI eye, 0.01 UI rms random jitter            lock                 lock at code 5              2658    21.61  pass
slow_eye_y_boundary   R11      slow    0.55 UI eye, phase started on a Y boundary        frequency lock       frequency lock, then lock   3127    25.38  pass
johnson_stray_start   R13      tt      counts start on 1101, 1011, 1011, 1011            counts               lock, coarse totals within  2334    18.19  pass
                                       (bit 3 first), prescalers at 2 and 25                                  3 of the model's ticks
ramp_165k             R14      slow    after lock, -0.5 K/us to -165 K, 1 nA into Cf     no slip              no slip, vf at 1.453 V in   2500    20.34  pass
                                                                                                              its travel of 1.32 to 1.72
band_below_8ghz       R5       slow    code 0 forced (5.27 to 5.88 GHz)                  failure with status  failure, no frequency lock  1781    19.68  pass
checker_known_errors  none     none    PRBS7 and PRBS31 words with 4 and 5 flipped       errors counted       4 and 5 errors counted      301     0.90   pass
                                       bits, the wrong mode, the checker off
====================  =======  ======  ================================================  ===================  ==========================  ======  =====  ======

The bench printed ``failures = 0``, ``cases = 14`` and ``reset_unknowns = 0``.
Against the RTL before the pipelining, most cases moved by 1 to 7 cycles,
and checker_known_errors by 15, because each register read now takes a step
more. Four cases moved further. slow_eye_jitter locked 24 cycles sooner,
twice_rate failed 29 cycles sooner, residual_8mhz failed after 3152 cycles
(3965 before), and slow_eye_y_boundary, whose phase starts on a Y boundary,
locked after 25.38 us (23.49 before). That case expects frequency lock, and
the specification's 25 us acquisition row is judged on the model bench from
the band edges, not on this case.

Before the pipelining, with the curve files of the PTAT band_dac before
vctl was measured (vctl typed as 0.64 vcc), the same bench gave the same outcomes, cycles and times
in 357 CPU seconds, with vf ending the ramp at 1.457 V, except alias_band,
which still forced code 4 in that run (see Design failures). Run alone with
``--case twice_rate --check``, the clean tree exited 0, and a copy with the
planted fault applied exited 1 (see Planted fault).

In the slow eye cases the phase window saw about 316 (slow_eye_jitter) and
683 (slow_eye_y_boundary) events on average, the windows that restarted
included. alias_band saw about 21900 and residual_8mhz about 1250. The other
cases saw none.

Reset test
----------

The reset test asserts reset at time zero with every input but the clocks
unknown (data, counts, vi flags and the whole bus), runs 15 clk_logic cycles,
then releases reset with data, address and write_enable known while the
counts, vi flags and write_data stay unknown for 64 cycles. It then drives
valid codes, asserts reset again between two edges with the counts, flags and
write_data unknown, and releases it once more. All 154 output bits are read
after every clk_logic edge from the first one after reset (215 reads). No bit
was unknown (``reset_unknowns = 0``). With the reset value of the band
register removed in a copy of the RTL, the same test counted 6 unknown bits
(band and its field in STATUS).

Lint
----

``make lint`` runs ``verilator --lint-only -Wall`` and Yosys (``read_slang``,
``hierarchy -check``, ``proc``, ``check -assert``, ``synth``,
``check -assert``) on ``rtl/*.sv``, and fails on any Verilator warning or
Yosys warning. Both were clean on Verilator 5.046 and Yosys 0.69 (RTL of d620caf). Synthesis
to Yosys's internal gates gave 4957 cells, 858 of them flip-flops, and the
longest path ran through the low half of the error total (25 gate levels,
against 40 through the 32-bit adder before the pipelining). Timing is left
to the flow.

Planted fault
-------------

``tests/faults/logic_lock_rule.patch`` drops the transition density from the
phase lock test, a slip that keeps every count rule. A VCO at twice the rate
is then declared locked, and the twice_rate case misses (see Cases). The
fault is checked with ``python3 -m waira.logic_bench --case twice_rate
--check``, which runs that case and the reset test and exits 1 when a case
misses. With the twice_rate case on its frozen wide-range curves, a copy of
the tree at d620caf's RTL exited 0 (pass, failure with no phase lock after
3274 cycles) and a copy with the patch applied exited 1 with ``missed:
twice_rate`` (locked at band 7, 16.0049 GHz, after 1704 cycles, 6.88 us), in
20 and 14 CPU seconds. The patch was rewritten for the pipelined sequencer,
whose phase lock test reads the registered transition total. Every case of the whole bench passes on the clean RTL, so the row
logic_failures can also serve as the fault's check.

Design failures
---------------

Band search climbs to the alias at fast
    With the fast corner's curves of the first band_dac, code 4 at the search level runs at about
    12.1 GHz (e = 0.52), past the detector's sign limit, and reads slow. The
    bisection then climbed to code 7, the frequency loop pulled the VCO to
    16 GHz, and lock was refused there with no code tried below 4
    (case prbs31_bottom_codes, failure with no phase lock). Fix: a search
    window reads slow only when the word also carries 0.4 transitions a bit,
    which a VCO above 10 GHz cannot give on PRBS. The case then locked at
    code 0.

Frequency pump on during phase lock
    With fd_en kept on through PHASE, slow_eye_jitter was refused lock (no
    phase lock after 4167 cycles, in a run of this bench before the fix). The
    acquisition model's note (Design failures) gives about 500 events a
    microsecond in each direction in that state, with slips, because each
    jitter event holds the frequency pump for a run length, so a cancelling
    pair still moves vf. Fix: fd_en is released on entry to PHASE, and vi is
    then held in its window by trims, which the pump's one-shots accept only
    while fd_en is low.

vf travel under the ring's drift
    With the first band_dac the 165 K ramp after lock slipped at -28 K with
    vf at the bottom of its travel, because the ring drifted about 8.9 MHz/K
    at slow and vf covered only 0.4 V (0.58 GHz at Kf 1.44 GHz/V). This is
    the design review's R14. Fix: the PTAT band_dac (Oscillator note, Drift
    over temperature), with which the 8 GHz band at slow is code 5 at about
    -0.14 MHz/K. The case now holds through the whole ramp (see Cases).

Twice-rate and alias cases without their VCO
    With the PTAT band_dac the fast corner tops out at 13.43 GHz. The
    twice_rate case (code 7 forced) then ended at 13.44 GHz, so it no longer
    put a VCO at twice the rate in front of the phase lock's density test
    that the planted fault removes. alias_band asked for 12.0 GHz in code 4,
    which now ends at 11.63 GHz, and ended at 11.62 GHz with no frequency
    lock. Both still printed pass. Fix: twice_rate runs on the frozen
    wide-range curves (see Testbench), alias_band holds 12.0 GHz in code 6,
    and the acquisition model refuses a start vf outside the travel.

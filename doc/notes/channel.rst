Channel, bench transmitter and lane measurements
================================================

Channel
-------

Each side of the channel is a 50 ohm line of 160 ps in 32 pi sections
(5 ps a section, so the ladder's own cutoff is near 64 GHz), with a
connector of 0.15 nH in series and 80 fF to ground at each end. The two
sides are uncoupled, so SDD21 between 100 ohm terminations equals S21 of
one side between 50 ohm. Pads are not part of the channel.

The series arm of a section holds the DC resistance, the line inductance
and four parallel R-L branches (corners 0.3, 1.5, 7.5 and 37.5 GHz) whose
sum rises as the square root of frequency. The shunt arm holds the line
capacitance and three series R-C branches (corners 0.3, 3 and 30 GHz)
whose conductance rises in proportion to frequency. The branch weights are
a least-squares fit over 0.2 to 25 GHz, and 45% of the loss at 8 GHz is
put in the conductor. One scale factor on both loss terms is then set by
bisection so that the loss at 8 GHz is 10.25 dB, and every value is
rounded to five digits before the netlist and the ABCD model both use it.

spice/channel.sp is generated, together with doc/img/channel_loss.png, by
``python3 -m waira.channel`` (run folder build/run/channel/loss).

========================  ==========================  ==============================
Figure                    Value                       Source
========================  ==========================  ==============================
SDD21 at 8 GHz            -10.250 dB                  ngspice AC, 50 ohm a side
SDD21 at 8 GHz            -10.250 dB                  ABCD of the same values
SDD21 at DC               -0.48 dB (5.7 ohm)          ABCD
SDD21 at 4, 12, 20 GHz    -6.30, -14.26, -23.27 dB    ABCD
SDD11, 1 to 20 GHz        -19 dB or less              ABCD
========================  ==========================  ==============================

The ngspice AC curve and the ABCD curve agree within 0.01 dB from 50 MHz
to 20 GHz (tests/test_channel.py).

A one-UI pulse (62.5 ps between half points, 20 ps 20-80% edges, 1 V open
circuit behind 50 ohm) gives a main cursor of 0.255 V on the 50 ohm load,
51% of the 0.5 V that a lossless channel would deliver. Relative to the
main cursor, the first pre-cursor is 0.089 and the post-cursors are
0.328, 0.139, 0.077 and 0.047 (inverse FFT of S21). The ngspice transient
of the same pulse (tran 0.5p, default tolerances) agrees with the inverse
FFT within 0.02% of the peak over 0 to 3 ns.

Bench transmitter
-----------------

``waira.tx.source_lines(bits, vcm, delay, node_p, node_n)`` writes one PWL
source and one 50 ohm source resistor per side. Each side swings 800 mVpp
open circuit around vcm, which gives 800 mVppd on a 100 ohm differential
load. Edges are linear over 33.3 ps (20 ps from 20 to 80%) and centred on
the bit boundaries, so the boundary in front of bit i is crossed at
delay + i * 62.5 ps. The source holds bit 0 from time zero, so the
operating point already carries the first bit.

Measurements
------------

waira/measure.py holds the lane's measurements. The conventions that a
bench must follow are these:

- ``compare`` expects output k in word j to carry sent bit
  j * stride + k + offset and searches the offset from 0 to max_latency.
  A pattern of period P aliases at offsets P apart, and the smallest one
  is reported.
- ``eye`` and ``phase_drift_ui`` take the crossing phase as crossing time
  minus the sampling instant before it, in UI. A clock that moves later
  against the data gives a negative drift.
- ``energy_pj`` takes the current drawn from each supply as positive, so
  an ngspice source current is passed as -i(vsource).
- ``read_wrdata`` takes real vectors only. A file of 2n columns reads as n
  vectors with their own scales, even when it was written as 2n - 1
  vectors on one scale, so the caller must pass the names that were
  written.

Design failures
---------------

The first branch fits targeted the square root and the linear law over
10 MHz to 40 GHz with no constant term. They gave negative weights and
errors near 30%, because the branches cannot follow a power law far
below their lowest corner. The fit now covers 0.2 to 25 GHz, the skin fit
has a constant term (the DC resistance), and the dielectric corners sit
one decade apart so that every weight is positive (fit error 0.8% for the
skin branches and 9% for the dielectric ones).

The first wrdata reader skipped any first line that did not start with a
number as a header, so a garbled first data line would have been dropped
without a word. A header is now taken only when none of its fields is a
number and it has as many fields as the data has columns.

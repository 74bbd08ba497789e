Frequency detector notes
========================

Design failures met while building ``fd`` and ``fd_pump``, with cause and fix.

Floating Gilbert inputs
-----------------------

The first ``fd`` netlist stopped at the first time point with "Timestep too
small" on a phase follower. The reference Gilbert cells named their upper-quad
inputs ``p0_p`` while the port is ``p0p``, so four quad bases floated. The
generator now takes explicit port names, and every netlist is checked for nets
with a single connection before it is simulated.

Sampling skew of the references
-------------------------------

With a 1 mA data buffer, the events of a +100 MHz run (``fd`` alone, tt, 1010)
fell at data edges 0.09 UI before and 0.40 UI after the p2 crossing, so the Y
boundaries sat 0.15 UI late instead of 0.25 UI either side of p2. The XOR
references reach the clock pairs earlier than the buffered data (7 ps against
10 ps), but each sampling latch follows its input with a lag of about 10 ps, so
it samples Y as it was before the clock edge. The data buffer was slowed on
purpose (0.3 mA into 1 kohm) and the clock followers cut to 0.6 mA, which moves
the clock later. The lock window must stay 0.05 UI or more inside both Y
boundaries for the +-0.2 UI lock cases, so this skew has to be checked again at
every corner.

Pump leakage through the dn pair
--------------------------------

With the dn pair driven straight from the 300 mV collector-level input, the off
transistor carried 150 pA into vf at tt while the pump was enabled and idle
(exp(-0.3 V / VT) of 20 uA), which grows to nA at 125 C. The vf-side base now
takes a tap 0.1 V down the follower's resistor, so the off side sits 0.4 V
below. The enabled idle leakage fell to a few pA at tt (``fd_pump_tran``). The
disabled pump has no dn current at all.

Up source out of saturation
---------------------------

The up current first measured 13 uA, because the switch gates swung only down
to vcc - 0.7 V and the source pmos kept 0.09 V across it. The gate driver now
swings 0.7 V from 0.3 V under vcc, so the pmos source keeps about 0.5 V and the
off switch is reverse biased. A 0.8 V swing put the driver pair at Vbc 0.35 V
at tt.

Trim pulse too weak
-------------------

The first trim_up one-shot reached only 0.83 V into a wide switch gate, and the
emitter of the trim cascode floated 0.4 V above its on level while idle, so the
whole pulse was spent discharging it and vf did not move. The NOR pull-ups were
widened, and a 10 uA keep-alive holds that emitter near its on level.

Operating point of the pump
---------------------------

The pump's operating point does not converge with the default solver while the
up current is dumped (idle or disabled), and the cascode bias from a diode npn
made it fail under KLU as well. The bias is now a resistor divider, and every
bench gives ``.nodeset`` hints for ``up_src``, ``gate_on``, ``gate_off`` and
``gate_top`` of each pump instance. The lane deck needs the same hints. KLU is
not used, because the detector's own operating point fails under it.

Floating tail drains while disabled
-----------------------------------

The en switches sit under the tail mirrors, so with en low the dn pair's and the
gate driver's emitter nodes floated up on leakage, and the mirror drains reached
1.34 V at tt and 1.43 V at slow (operating points of ``fd_pump`` with en low).
A 5 uA mirror from each of those nodes straight to vss now keeps them down. The
dn keep-alive flows through the dn pair, so the main dn mirror was cut to keep
the sum at If, and a dn pulse that arrives while the pump is disabled still
moves 5 uA for its length. The cascode bias vcas was lowered to 0.6 vcc for the
same reason, so that the trim sink's floating emitter stays under 1.32 V at
slow_cold.

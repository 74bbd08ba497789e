# WAIRA

WAIRA is a referenceless 16 Gb/s NRZ receiver slice in IHP SG13G2, from the pads to a 64-bit word at 250 MHz. The data path and the oscillator are npn13G2 current-mode logic on 2.5 V, and bias and the CMOS demultiplexer are sg13_lv on 1.2 V. The clock is recovered at half rate by an oscillator-based loop with a dual-path loop filter and no op-amp: one V-to-I stage after an Alexander phase detector drives a proportional node (a resistor) and an integral node (a capacitor), each on its own port of a multi-gain ring VCO, the integral port with 1/16 of the proportional gain, so the integrating capacitor is 16 times smaller than a single-port loop would need. A rotational frequency detector with its own pump owns the VCO's highest-gain port.

```
 rxp/rxn - rx_input - ctle =+= sampler x2 (data: clk_i, clk_ib) =+= alexander_pd - pump - vp, vi --+
 (50 ohm, ESD, pad)  collector|= sampler x2 (edge: clk_q, clk_qb) =+                                |
 level data bus               += fd (data edges clock it) - fd_pump - vf --------------------------+
 vco (4 stages, 8 phases) <- vf, vp, vi, iband <- band_dac <- band[2:0]                             |
  +- stage 0, 2 - clk_buf (i, q) -> samplers, demux   <--------------------------------------------+
  +- stage 0..3 -> fd
 data samplers - demux12 x2 (4 GHz) - demux12 x4 (2 GHz) - cml2cmos x8 - cmos_demux8 x8 - data[63:0]
 div2 x2 (8 -> 4 -> 2 GHz) - cml2cmos - cmos_clkdiv - clk_word 250 MHz, clk_logic 125 MHz
```

## Results

Figures from ngspice on the schematic netlists (no block is drawn yet), all from the clean-clone CI of commit 8ad5b8b (`bash .ci/run` with an empty HOME on an 8-core machine, 21 December 2026), unless a row names another run. The lane's figures come from the lane bench (`python3 -m waira.bench lane`, 1 ps step limit, 496 UI at tt and 424 UI elsewhere, compared from UI 128), the model figures from the model bench (`python3 -m waira.bench model`), the demux figures from the demux bench and the logic figures from the logic bench (RTL in Icarus around the acquisition model). Block figures come from the named deck in benches/blocks run with `python3 -m waira.sim`. The R4 cases (transmitter 0.25 and 0.5 UI late, vf 5 mV high) are in doc/notes/lane.rst and were run on an earlier design.

| Figure | Value | Limit | Run | From |
|---|---|---|---|---|
| PRBS7 errors at the CML 1:8 outputs and the CMOS word, bits compared | tt 0 in 349 CML bits and 35 word bits; slow 37 in 277 (27 word bits); slow_cold 33 in 277 (27 word bits); fast 0 in 285 (27 word bits) | 0 errors, 254 bits or more (32 word bits at tt) | lane bench | schematic |
| eye at the sampler input on the data sampler's clock, folded by the bits sent | 393 mVppd, 0.77 UI at tt; -30.7 mV, 0.40 UI at slow; -47.5 mV, 0.44 UI at slow_cold; 513 mVppd, 0.89 UI at fast | 120 mVppd and 0.55 UI at slow | lane bench | schematic |
| drift of the sampling phase over the compared window | -0.110 UI at tt, -0.372 slow, -0.351 slow_cold, +0.003 fast | within 0.05 UI at tt | lane bench | schematic |
| offset held by the loop and drift it did not hold (VCO trimmed 3 MHz low) | +10.6 / -3.2 MHz at tt, +3.4 / -13.5 slow, +4.1 / -12.7 slow_cold, +4.1 / +0.1 fast | held 2 to 4 MHz at tt and slow | lane bench | schematic |
| drift of nbias over the compared window | +0.40 mV at tt, +0.41 slow, +0.34 slow_cold | | lane bench | schematic |
| rise of vi over the compared window | 20.1 mV at tt | 5 mV or more | lane bench | schematic |
| launch edge: last trim against the lane run over 0 to 2 ns | 0.000 mV and 0.000 ps at every corner that ran | near zero | lane bench | schematic |
| model peak-distortion eye against the lane's eye | 23.3% apart at tt, 2.4% at fast (the lane eye is closed at slow and slow_cold) | 20% | model and lane benches | model |
| analog lane energy | 16.14 pJ/bit at tt (20.6 at fast) | 20 (stretch 12) | lane bench | schematic |
| full 1:64 from the 16 Gb/s input to the word, 512 bits | 0 errors in 512 bits at every corner (1403 / 1659 / 2021 / 2056 CPU-s at tt / slow / slow_cold / fast) | 0 | demux bench | schematic |
| largest npn13G2 Vce at the lane's operating point | 1.428 V at tt, 1.338 slow, 1.449 slow_cold, 1.534 fast | 1.6 V | lane bench | schematic |
| largest sg13_lv terminal difference at the lane's operating point | 1.246 V at tt, 1.198 slow, 1.181 slow_cold, 1.346 fast | 1.32 V | lane bench | schematic |
| VCO range holding 8 GHz (all band codes against vf) | 6.40 to 11.49 GHz at tt, 5.24 to 9.08 slow, 5.21 to 9.30 slow_cold, 7.34 to 13.41 fast | 7.7 to 8.3 GHz | model bench | schematic |
| proportional hold with PRBS, up / down (vp at vctl +/- 0.5·Icp·Rp) | 8.85 / 6.19 MHz at tt, 7.56 / 5.79 slow, 6.15 / 4.53 slow_cold, 10.24 / 6.83 fast | 10 MHz each | model bench | schematic |
| ring move for 1% of the bias reference | 2.60 MHz at tt, 2.07 slow, 1.53 slow_cold, 15.00 fast | 3 MHz | model bench | schematic |
| channel SDD21 loss at 8 GHz | 10.25 dB | 10.0 to 10.5 | model bench | model of the board |
| pad and ESD capacitance per side at 8 GHz | 213 fF at tt, 212 slow, 207 slow_cold, 217 fast | 200 or more | model bench | schematic |
| jitter transfer peaking at 0.1 UIpp, peak search | 0.127 dB at tt, 0.085 slow, 0.083 slow_cold, 0.194 fast | 0.1 dB | model bench, loop gains, pump current and loop filter from the block runs at each corner | model |
| bang-bang dither in lock | 0.042 UIpp at tt, 0.035 slow, 0.034 slow_cold, 0.051 fast | 0.025 (budget) | model bench | model |
| acquisition from either band edge on PRBS31 (RTL closed around the acquisition model, worse edge, printed only where both edges passed) | 18.5 us at tt, 21.8 slow, 19.6 slow_cold, 17.3 fast | 25 us | model bench, RTL in Icarus on the corner's own band ends, gains, loop filter, fd_pump and drift | model |
| logic bench cases, failures, unknown output bits after reset | 14 cases, 0 failures, 0 unknowns (366 CPU-s) | 8 or more, 0, 0 | logic bench | model |
| planted lock-rule fault (drops the transition-density test) | caught in this CI's faults check (twice_rate locks at 16.00 GHz) | caught | logic bench on a patched copy | model |
| logic through the stock OpenROAD flow at 200 / 400 MHz, slow and fast corners, 5% derate | setup -1.611 ns (slow), hold +0.054 ns (fast), 0 route violations (3501 CPU-s) | 0 ns, 0 ns, 0 | flow bench on commit f0391db, run outside CI | routed layout |
| sampler offset, 30 fixed-seed mismatch samples | mean 0.62 mV, sigma 7.70 mV over the 30 samples, a 3 sigma band of about -22.5 to +23.7 mV | 10 mV | offset bench, tt | schematic |

Supply currents at tt, lane bench: input and CTLE 8.2 mA, VCO with band DAC and clock buffers 25.0 mA, samplers with phase detector and pumps 24.0 mA, frequency detector 12.2 mA, CML demultiplexer and dividers 28.9 mA, bias 1.6 mA (all at 2.5 V), converters and clock divider 4.6 mA, one CMOS 1:8 branch 0.26 mA (counted eight times in the energy), the seven other branches' first stages 0.36 mA and bias 0.31 mA at 1.2 V.

Not met or not built yet, as `signoff/pending` lists: the lane slips at slow and slow_cold, because the ring runs 11 to 14 MHz slower with data than in its idle trim, beyond what the proportional path holds (lane note), and so the slow eye, the phase drift at tt, the held offset and the model's eye agreement fail too; the proportional hold of 10 MHz, the jitter transfer peaking at tt and fast and the bias tracking at fast, which all need a vco whose vp port rests on the steep part of its varactor curve (pump note, VCO note); the largest MOS terminal difference at fast (a dynamic node of the CMOS clock divider); the sampler offset (met by a redrawn sampler that is not yet in the lane); the logic's flow, fd_count at slow, vi_mon and the vf preset in the lane, the monitor's eye scan (the eye at tt lies beyond its DAC's span, and its clocked threshold moves with the data, monitor note), the VCO layout, the circuit and layout faults, and the blocks that fail at the crossed corners (crossed corners note).

Cost. Each bench prints its CPU and wall seconds in the CI log, and the lane bench prints each step with both. In the clean-clone CI of 8ad5b8b (started 10:06:30 UTC, signoff ended 11:52:51 UTC, 106 minutes in all against 90) the lane bench took 4346 CPU-s at tt, 5484 at slow, 4842 at slow_cold and 6596 at fast against 1200 a corner, the demux bench 1403 to 2056 against 900, the model bench 941 to 1031 against 240, and the logic bench 366 against 180. The longest run was the lane at fast, 5965 s of wall time, whose four runs each start with the 50 ps pseudo-transient, ahead of the lane at slow with 5021 s and four trims. Bringing them within budget is still open.

## Commands

Two commands set up and run everything on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make` | the main job: the transistor lane at typical, its table of figures (build/lane_tt.txt) and its eye (doc/img/eye_tt.png) |
| `bash .ci/run` | installs the packages the project uses, builds the netlists from the xschem sources, runs the project's tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

Other targets: `make layout` (the drawn vco, Magic 8.3), `make lint` (Verilator and Yosys on the RTL), `make logic` (the logic bench), `make model`, `make demux` (with `CORNER=slow` and so on), `make r4` (the lane with the transmitter stepped and vf offset), `make -j3 fd-r1` (the frequency detector against VCO offsets and data patterns), `make flow` (the logic through the stock OpenROAD flow, as the flow bench) and `make flow-image` (doc/img/flow_final.png from the routed GDS).

The project needs ngspice 45, xschem 3.4.7, Magic 8.3, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages in requirements.txt, the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD and Yosys (read_slang built in) for the logic's flow, KLayout for its picture, and `signoff`, the sign-off command of this design flow. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. Every row of the specification that is not met yet, and every cell and fault not built yet, stands in `signoff/pending` with its reason, and CI prints that list.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | one leaf cell a schematic; doc/blocks.rst gives their ports and signal levels |
| spice/ | the hand-written levels above the leaves (cdr, demux, lane) and the channel |
| tools/schematics/ | the generators of the leaf schematics and block benches that are written by script, each named in the files it writes |
| layout/ | the vco drawn as a Magic script (`make layout` writes build/layout/vco.gds) and the step that adds EXTBlock to its resistors |
| benches/blocks/ | block testbenches used while designing, each run with `python3 -m waira.sim DECK --corner tt` |
| rtl/ | the logic in SystemVerilog: word widening, PRBS checker, count readers, acquisition sequencer, register block |
| flow/ | the logic's settings, constraints and run script for the stock OpenROAD flow (doc/notes/flow.rst) |
| waira/ | the command benches (`python3 -m waira.bench model`, `lane`, `demux`, `monitor`, `python3 -m waira.logic_bench`, `python3 -m waira.flow`), measurements, channel, model, acquisition model |
| tests/ | tests of the project's own measurement and model code; tests/logic holds the cocotb logic bench and tests/faults the planted faults |
| doc/ | the design review table, block notes with their design failures, and plots |

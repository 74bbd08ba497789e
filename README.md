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

Figures from ngspice on the schematic netlists unless a row names the extracted layout, from the clean-clone CI run of commit 3437832 (`bash .ci/run` with an empty HOME on an 8-core machine beside ../shared, 21:07:20 to 21:52:51 UTC on 22 December 2026, 46 minutes), unless a row names another run. Both configurations ended SIGNOFF OPEN and CI exited 0: signoff/waira.toml met 28 of 36 rows, with the other 8 on the pending list and the logic fault caught, and signoff/vco.toml passed DRC, LVS and its layout fault with vco_cover_high on the pending list. The earlier run of 0bc54e2 (81 minutes, on a slower machine) gave the same figures but for the acquisition, whose model then ran a preset that the lane did not carry. The lane's figures come from the lane bench (`python3 -m waira.bench lane`, 1 ps step limit, KLU, 496 UI compared from UI 128 at tt, 360 UI from UI 64 elsewhere), the model figures from the model bench (the model on schematic block runs at each corner), the demux figures from the demux bench and the logic figures from the logic bench (RTL in Icarus around the acquisition model). doc/datasheet.rst gives every row at each corner with its margin. The clean-clone CI run of 3d50d9a (06:22:19 to 07:16:34 UTC on 23 December 2026, 54 minutes), with vi_mon placed in the lane and the two circuit faults added, met the same 28 of 36 rows and caught all three faults of signoff/waira.toml. Its figures are those below except for the eye width at tt (0.900 UI) and slow_cold (0.876 UI), the drift at slow and slow_cold (-0.022 and -0.046 UI), the held offset at slow (+2.16 MHz), the launch edge (19.0 mV and 0.65 ps at tt, 4.5 mV and 0.54 ps at slow), the energy (16.18 pJ/bit at tt, 20.64 at fast) and the frequency detector's current, which now includes vi_mon (12.3 mA at tt). The clean-clone CI run of 0524161 (18:26:23 to 19:35:56 UTC on 23 December 2026, 70 minutes) gave the same figures as that run and the new row acquisition_flagged unmet, 28 of 37 rows met, and the figure table of doc/datasheet.rst comes from it.

| Figure | Value | Limit | Run | From |
|---|---|---|---|---|
| PRBS7 errors at the CML 1:8 outputs and the CMOS word, bits compared | tt 0 in 349 CML bits and 35 word bits; slow 0 in 277 (24 word bits); slow_cold 0 in 277 (24 word bits); fast 0 in 285 (24 word bits) | 0 errors, 254 bits or more (32 word bits at tt) | lane bench | schematic |
| eye at the sampler input on the data sampler's clock, folded by the bits sent | 479.2 mVppd, 0.901 UI at tt; 387.3 mV, 0.889 UI at slow; 471.5 mV, 0.873 UI at slow_cold; 512.5 mV, 0.893 UI at fast | 120 mVppd and 0.55 UI at slow | lane bench | schematic |
| drift of the sampling phase over the compared window | +0.002 UI at tt, -0.023 slow, -0.047 slow_cold, -0.005 fast | within 0.05 UI at tt | lane bench | schematic |
| offset held by the loop (VCO trimmed 3 MHz low) | +0.83 MHz at tt, +2.15 slow, +0.78 slow_cold, +3.08 fast | 2 to 4 MHz at tt and slow | lane bench | schematic |
| rise of vi over the compared window | 2.07 mV at tt | 5 mV or more | lane bench | schematic |
| launch edge: the trims weighted as their line gives against the lane run, 0 to 2 ns | 12.4 mV and 0.56 ps at tt, 1.8 mV and 0.06 ps at slow | near zero | lane bench | schematic |
| model peak-distortion eye against the lane's eye | 1.1% apart at tt, 4.7% slow, 0.8% slow_cold, 2.6% fast | 20% | model and lane benches | model |
| analog lane energy | 16.16 pJ/bit at tt (20.62 at fast) | 20 (stretch 12) | lane bench | schematic |
| full 1:64 from the 16 Gb/s input to the word, 512 bits | 0 errors in 512 bits at every corner | 0 | demux bench | schematic |
| largest npn13G2 Vce at the lane's operating point | 1.428 V at tt, 1.338 slow, 1.449 slow_cold, 1.534 fast | 1.6 V | lane bench | schematic |
| largest sg13_lv terminal difference at the lane's operating point | 1.207 V at tt, 1.198 slow, 1.140 slow_cold, 1.260 fast (1.346 at fast before the TSPC leakers, demux note) | 1.32 V | lane bench | schematic |
| VCO range holding 8 GHz (all band codes against vf) | 6.40 to 11.49 GHz at tt, 5.24 to 9.08 slow, 5.21 to 9.30 slow_cold, 7.34 to 13.41 fast | 7.7 to 8.3 GHz | model bench | schematic |
| drawn VCO: covered range, code 0 low and code 7 high | 5.07 to 9.12 GHz at tt, 4.21 to 7.30 slow, 4.14 to 7.41 slow_cold, 5.74 to 10.49 fast; DRC clean, LVS matched (branch runs of c480975 and 095e884; Magic gives one varactor of each output the net's metal1 as its source junction, and with the drawn junctions the slow end is 8.33 GHz); no N+ part over 20 um from a substrate tie (LU.b, `make layout` of 1eb145b) | 7.7 low and 8.3 high | range bench of signoff/vco.toml | extracted layout |
| proportional hold with PRBS, up / down (vp at vctl +/- 0.5·Icp·Rp) | 8.85 / 6.19 MHz at tt, 7.56 / 5.79 slow, 6.15 / 4.53 slow_cold, 10.24 / 6.83 fast | 10 MHz each | model bench | schematic |
| ring move for 1% of the bias reference | 3.49 MHz at tt, 2.08 slow, 2.28 slow_cold, 17.08 fast (tracking runs at trapezoidal and 0.5 ps) | 3 MHz | model bench | schematic |
| channel SDD21 loss at 8 GHz | 10.25 dB | 10.0 to 10.5 | model bench | model of the board |
| pad and ESD capacitance per side at 8 GHz | 213 fF at tt, 212 slow, 207 slow_cold, 217 fast | 200 or more | model bench | schematic |
| jitter tolerance at 10 MHz, estimate at 1e-12 with 0.01 UI rms random jitter | 1.20 UIpp at tt, 1.05 slow, 1.05 slow_cold, 1.37 fast | 0.35 UIpp | model bench | model |
| jitter transfer peaking at 0.1 UIpp, peak search | 0.127 dB at tt, 0.085 slow, 0.083 slow_cold, 0.194 fast | 0.1 dB | model bench, loop gains, pump current and loop filter from the block runs at each corner | model |
| bang-bang dither in lock | 0.042 UIpp at tt, 0.035 slow, 0.034 slow_cold, 0.051 fast | 0.025 (budget) | model bench | model |
| acquisition from either band edge on PRBS31 (worse edge, printed only where both edges passed; each edge is also a row) | 18.0 us at tt, 22.2 slow, 20.3 slow_cold, 17.1 fast, with up and dn events moving vf by the mean of fd_pump's two currents; given each its own current, the top edge at slow took 25.18 us, over the limit (scratch copy of the model on the model bench curves of 1f00e3a, signoff/pending) | 25 us | model bench, RTL in Icarus on the corner's own band ends, gains, loop filter, fd_pump with its preset as the lane wires it, and drift | model |
| acquisition at tt with vi_mon's flags reaching the logic, fd_pump's own trim steps (+0.107 / -0.092 mV) and the drawn vco's band ends and gains, six seeds from each edge | 12 of 12 locked, 21.0 us at worst (top edge, seed 3) | 25 us | model bench of 73931eb at tt outside CI (acquisition_flagged) | model on schematic blocks and the extracted vco |
| logic's routed timing at 200 MHz (clk_logic) and 400 MHz (clk_word), 5% derate | setup +0.324 ns at slow, +1.509 ns at fast; hold +0.197 ns at slow, +0.055 ns at fast; 0 route violations | 0, 0, 0 | flow bench on two threads and on one (branch runs of d620caf), the same figures | routed layout |
| logic bench cases, failures, unknown output bits after reset | 14 cases, 0 failures, 0 unknowns (pipelined RTL) | 8 or more, 0, 0 | logic bench, met in the CI run | model |
| monitor: scanned eye against the transistor eye | 66.5 mV: 400.0 mV scanned against a 466.5 mV eye, the monitor on 3/4 of the bus (not met) | 15 mV | monitor bench at tt | schematic |
| sampler offset, 30 fixed-seed mismatch samples | a 3 sigma band of -22.9 to +24.1 mV at tt (a sampler drawn with parallel Nx=1 devices gave -8.70 to +8.17 mV at slow on its own branch, not merged) | 10 mV | offset bench | schematic |

Supply currents at tt, lane bench: input and CTLE 8.2 mA, VCO with band DAC and clock buffers 25.0 mA, samplers with phase detector and pumps 24.0 mA, frequency detector 12.2 mA, CML demultiplexer and dividers 28.9 mA, bias 1.6 mA (all at 2.5 V), converters and clock divider 4.6 mA, one CMOS 1:8 branch 0.30 mA (counted eight times in the energy), the seven other branches' first stages 0.37 mA and bias 0.31 mA at 1.2 V.

The PRBS7 row is met on the schematic VCO. With the drawn VCO, whose extracted ring does not reach 8 GHz at slow and slow_cold, the lane cannot lock at those corners, so the row fails there on the extracted VCO. The schematic lane is error-free because its trims read the ring after the self-heating of the held start has settled (lane note). Not met or not built yet, as `signoff/pending` lists: the offset the loop holds at tt and the rise of vi that goes with it; the proportional hold of 10 MHz, the jitter transfer peaking at tt and fast and the bias tracking at fast, which need a vco whose vp port rests on the steep part of its varactor curve (a port with accumulation varactors met the holds on its own branch but peaked more, VCO note); the acquisition from the top band edge at slow with fd_pump's up and dn currents each its own (results table); the drawn vco's top band end at slow and slow_cold, where Magic's extraction gives one varactor of each output the net's metal1 area as its source junction (VCO layout note); the monitor's eye scan (monitor note); the sampler offset; fd_count at slow; vi_mon's flags in the acquisition rows of the other corners; and the blocks that fail at the crossed corners (crossed corners note). vi_mon is placed in the lane and its flags reach the lane's ports, but the lane bench runs no logic, so no trim has been sent in a transistor run. The lane holds lock only while the ring's drift stays within the phase loop's reach, and a slip sets the slip bit without a new acquisition.

Cost. Each bench prints its CPU and wall seconds in the CI log, and the lane bench prints each step with both. The clean-clone CI run of 3437832 took 46 minutes against 90: the waira configuration's benches took 2532 s and its fault 175 s, and the vco configuration (2 minutes) ran beside it. The longest run was the lane at fast, 2541 CPU-s and 2297 s of wall time, twice its 1200 CPU-s budget. The lane took 2123 / 2220 / 2281 CPU-s and 2024 / 1996 / 2093 s at tt / slow / slow_cold; the model bench 491 to 544 CPU-s (847 to 920 s of wall time) against 240; the demux bench 892 to 1337 against 900; the monitor bench 639 against 600; the logic bench 154 against 180; the flow 648 CPU-s and 384 s on two threads against 600. The run of 0bc54e2 took 81 minutes on a slower machine, with the lane at fast at 3681 s and the demux at fast at 2043 CPU-s, and every bench's time-out is at least 1.5 times the longer wall time of the two runs or of its notes. The lane decks run KLU, which gives the sparse solver's time points and crossings in less time, and only the operating point, the first two trims and the lane run lie on the lane's critical path. The run of 3d50d9a took 54 minutes. The lane took 2092 to 2473 CPU-s and 1830 to 2199 s of wall time, the longest at fast, twice its 1200 CPU-s budget. The model bench took 431 to 481 CPU-s, the demux bench 873 to 1373, the monitor bench 672, the logic bench 163 and the flow 684 CPU-s and 409 s. The three faults took 857 s, two of them rerunning the model bench at the four corners.

## Commands

Two commands set up and run everything on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make` | the main job: the transistor lane at typical, its table of figures (build/lane_tt.txt) and its eye (doc/img/eye_tt.png) |
| `bash .ci/run` | installs the packages the project uses, builds the netlists from the xschem sources, runs the project's tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

Other targets: `make layout` (the drawn vco, Magic 8.3, and its latch-up check), `make layout-picture` (doc/img/vco_layout.png from it), `make lint` (Verilator and Yosys on the RTL), `make logic` (the logic bench), `make model`, `make demux` (with `CORNER=slow` and so on), `make r4` (the lane with the transmitter stepped and vf offset), `make flow` (the logic through the stock OpenROAD flow, as the flow bench) `make flow-image` (doc/img/flow_final.png from the routed GDS), `make training-plot` (doc/img/training_tt.png, the model's acquisition with the RTL in Icarus) and `make datasheet` (the datasheet's table of every row from the last signoff run).

The project needs ngspice 45, xschem 3.4.7, Magic 8.3, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages in requirements.txt, the OpenROAD flow scripts under `$FLOW_HOME` with OpenROAD and Yosys (read_slang built in) for the logic's flow, KLayout for its picture, and `signoff`, the sign-off command of this design flow. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. Every row of the specification that is not met yet, and every cell and fault not built yet, stands in `signoff/pending` with its reason, and CI prints that list.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | one leaf cell a schematic; doc/blocks.rst gives their ports and signal levels |
| spice/ | the hand-written levels above the leaves (cdr, demux, lane) and the channel |
| tools/ | the generators of the two leaf schematics still written by script (sampler and vco) and of the vco's block benches, each named in the files it writes, and the datasheet's figures table (`make datasheet`) |
| layout/ | the vco drawn as a Magic script (`make layout` writes build/layout/vco.gds), the step that writes the kit's npn13G2 PCell with Nx=2 for it, the step that adds EXTBlock to its resistors, the latch-up check that `make layout` runs on the GDS (rule LU.b taken part by part, which the kit's deck in signoff takes shape by shape) and the step that draws its picture |
| benches/blocks/ | block testbenches used while designing, each run with `python3 -m waira.sim DECK --corner tt` |
| rtl/ | the logic in SystemVerilog: word widening, PRBS checker, count readers, acquisition sequencer, register block |
| flow/ | the logic's settings, constraints and run script for the stock OpenROAD flow (doc/notes/flow.rst) |
| waira/ | the command benches (`python3 -m waira.bench model`, `lane`, `demux`, `monitor`, `python3 -m waira.logic_bench`, `python3 -m waira.flow`), measurements, channel, model, acquisition model |
| tests/ | tests of the project's own measurement and model code; tests/logic holds the cocotb logic bench and tests/faults the planted faults |
| doc/ | the design review table, block notes with their design failures, and plots |

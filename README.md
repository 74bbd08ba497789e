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

Figures from ngspice on the schematic netlists (no block is drawn yet). The lane's figures come from `make r4` at tt (the lane bench from its computed start, 1 ps step limit); the demux figures from the demux bench of `signoff run signoff/waira.toml` on a clean clone at each corner, and the model figures from `python3 -m waira.bench model` at each corner after the model bench's rework (model note). The logic figures come from `make logic` (RTL in Icarus around the acquisition model). Block figures come from the named deck in benches/blocks run with `python3 -m waira.sim`. The R4 cases (transmitter 0.25 and 0.5 UI late, vf 5 mV high) are in doc/notes/lane.rst.

| Figure | Value | Limit | Run | From |
|---|---|---|---|---|
| PRBS7 errors at typical, CML 1:8 outputs and CMOS word | 0 | 0 | `make r4`, computed start, tt | schematic |
| bits compared at the CML 1:8 outputs (sent from UI 256 on) | 533 | 254 or more | `make r4`, computed start, tt | schematic |
| bits compared at the transistor CMOS 1:8 branch | 61 | 32 or more | `make r4`, computed start, tt | schematic |
| first UI from which every bit arrived right | 109 (117 with the transmitter 0.25 UI late) | | `make r4`, tt | schematic |
| eye at the sampler input, on the data sampler's clock | 480 mVppd, 0.91 UI | | `make r4`, computed start, tt | schematic |
| drift of the sampling phase over the compared window (VCO started 3 MHz low) | -0.0001 UI | within 0.05 UI | `make r4`, computed start, tt | schematic |
| analog lane energy | 15.98 pJ/bit | 20 (stretch 12) | `make r4`, computed start, tt | schematic |
| PRBS7 at slow_cold and fast (slow has no operating point yet) | 0 errors in 525 and 533 CML bits, 56 and 61 word bits; eye 461 mV 0.88 UI and 509 mV 0.90 UI | 0 | lane bench, clean-clone CI | schematic |
| full 1:64 from the 16 Gb/s input to the word, 512 bits | 0 errors at tt, slow_cold and fast; 136 at slow | 0 | demux bench, four corners | schematic |
| model peak-distortion eye against the lane's eye | 485 mV, 1.0% apart at tt; 405 slow, 475 slow_cold, 526 fast (model) | 20% | model and lane benches, tt | model |
| largest npn13G2 Vce, sg13_lv terminal difference at the lane's operating point | 1.40 V, 1.29 V | 1.6 V, 1.32 V | lane bench, tt | schematic |
| VCO range holding 8 GHz (all band codes against vf) | 5.92 to 12.37 GHz at tt, 4.77 to 8.77 slow, 4.94 to 10.87 slow_cold, 6.96 to 16.38 fast | 7.7 to 8.3 GHz | model bench, four corners | schematic |
| channel SDD21 loss at 8 GHz | 10.25 dB | 10.0 to 10.5 | model bench | model of the board |
| pad and ESD capacitance per side at 8 GHz | 213 fF at tt, 212 slow, 207 slow_cold, 217 fast | 200 or more | model bench | schematic |
| jitter transfer peaking at 0.1 UIpp | 0.065 dB at tt, 0.052 slow, 0.063 slow_cold, 0.094 fast | 0.1 dB | model bench, loop gains, pump current and loop filter from the block runs at each corner | model |
| jitter tolerance at 10 MHz (estimate at 1e-12, 0.01 UI rms random jitter) | 0.85 UIpp at tt, 0.84 slow, 0.85 slow_cold, 0.92 fast | 0.35 UIpp | model bench | model |
| acquisition from either band edge on PRBS31 (RTL closed around the acquisition model, worse edge) | 18.1 us at tt, 21.0 slow, 19.4 slow_cold, 16.9 fast | 25 us | model bench, RTL in Icarus on the corner's own band ends, gains and loop filter | model |
| logic bench cases, failures, unknown output bits after reset | 14 cases, 1 miss (ramp_165k), 0 unknowns | 8 or more, 0, 0 | logic bench | model |
| sampler offset, 30 fixed-seed mismatch samples | mean -0.8 mV, 3 sigma 21 mV | 10 mV | offset bench, tt | schematic |

Supply currents at tt, lane bench: input and CTLE 8.2 mA, VCO with band DAC and clock buffers 24.6 mA, samplers with phase detector and pumps 24.1 mA, frequency detector 12.2 mA, CML demultiplexer and dividers 28.7 mA, bias 1.6 mA (all at 2.5 V), converters and clock divider 3.7 mA, one CMOS 1:8 branch 0.25 mA (counted eight times in the energy) and bias 0.26 mA at 1.2 V.

Not met or not built yet, as `signoff/pending` lists: the lane at slow, slow_cold and fast (not judged until the VCO is drawn), the 1:64 at slow (a hold failure at the CMOS demultiplexer's input), the sampler offset, jitter peaking at slow_cold, the lane's vi-direction row, the logic bench's 165 K ramp case (vf's travel against the ring's drift), the acquisition figure of the model bench, the logic's flow, fd_count at slow, the vf preset, the monitor, the VCO layout and the planted faults (the logic's is written, and waits for the ramp case).

Cost. Each bench prints its CPU time in the CI log. On the last clean-clone CI (117 minutes on 8 cores, against 40) the lane took 4384 CPU-s at tt, 5499 at slow_cold and 6572 at fast against 1200 a corner, the demux bench 1374 to 2331 CPU-s against 900, the model bench 295 to 498 CPU-s against 240 (642 to 908 before its rework), and the logic bench 209 CPU-s against 180. Bringing them within budget is still open.

## Commands

Two commands set up and run everything on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make` | the main job: the transistor lane at typical, its table of figures (build/lane_tt.txt) and its eye (doc/img/eye_tt.png) |
| `bash .ci/run` | installs the packages the project uses, builds the netlists from the xschem sources, runs the project's tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

Other targets: `make lint` (Verilator and Yosys on the RTL), `make logic` (the logic bench), `make model`, `make demux` (with `CORNER=slow` and so on), `make r4` (the lane with the transmitter stepped and vf offset) and `make -j3 fd-r1` (the frequency detector against VCO offsets and data patterns).

The project needs ngspice 45, xschem 3.4.7, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages in requirements.txt, and `signoff`, the sign-off command of this design flow. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. Every row of the specification that is not met yet, and every cell and fault not built yet, stands in `signoff/pending` with its reason, and CI prints that list.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | one leaf cell a schematic; doc/blocks.rst gives their ports and signal levels |
| spice/ | the hand-written levels above the leaves (cdr, demux, lane) and the channel |
| tools/schematics/ | the generators of the leaf schematics and block benches that are written by script, each named in the files it writes |
| benches/blocks/ | block testbenches used while designing, each run with `python3 -m waira.sim DECK --corner tt` |
| rtl/ | the logic in SystemVerilog: word widening, PRBS checker, count readers, acquisition sequencer, register block |
| waira/ | the command benches (`python3 -m waira.bench model`, `lane`, `demux`, `python3 -m waira.logic_bench`), measurements, channel, model, acquisition model |
| tests/ | tests of the project's own measurement and model code; tests/logic holds the cocotb logic bench and tests/faults the planted faults |
| doc/ | the design review table, block notes with their design failures, and plots |

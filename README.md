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

Figures from ngspice on the schematic netlists (no block is drawn yet). The lane's figures come from the lane bench (`python3 -m waira.bench lane --corner C`, 1 ps step limit) run on this design before two later changes: its run was then 800 UI long and compared from UI 256, where it is now 496 UI compared from UI 128 (lane note, Run length), and band_dac's unit current was not yet PTAT (VCO note). The clean-clone CI log gives the same benches on the present design. The demux figures come from the demux bench at each corner, the model figures from `python3 -m waira.bench model` at each corner with the PTAT band_dac (acquisition note), and the logic figures from `python3 -m waira.logic_bench` (RTL in Icarus around the acquisition model). Block figures come from the named deck in benches/blocks run with `python3 -m waira.sim`. The R4 cases (transmitter 0.25 and 0.5 UI late, vf 5 mV high) are in doc/notes/lane.rst.

| Figure | Value | Limit | Run | From |
|---|---|---|---|---|
| lane at tt on the present design (496 UI, compared from UI 128) | 0 errors in 349 CML bits and 35 word bits; eye 334 mVppd, 0.72 UI; phase drift -0.175 UI; vi rose 19.1 mV; 16.12 pJ/bit; 3852 CPU-s | 0 errors, drift within 0.05 UI | lane bench, clean-clone CI | schematic |
| lane at slow, slow_cold and fast on the present design | slow 10 errors in 349 bits, eye 6.0 mV, 0.52 UI; slow_cold 25 errors in 349 bits, eye 6.5 mV; fast 0 errors in 357 bits and 35 word bits, eye 508 mVppd, 0.89 UI, model eye 3.4% apart | 0 errors | lane bench, clean-clone CI | schematic |
| PRBS7 errors, CML 1:8 outputs and CMOS word | 0 at tt and slow | 0 | lane bench, 800 UI run | schematic |
| bits compared at the CML 1:8 outputs | 525 at tt and slow (from UI 256); 349 at tt from UI 128 in the first 496 UI of the same tt run | 254 or more | lane bench | schematic |
| bits compared at the transistor CMOS 1:8 branch | 59 at tt and slow; 35 at tt in the first 496 UI | 32 or more | lane bench | schematic |
| eye at the sampler input, on the data sampler's clock | 480 mVppd, 0.91 UI at tt; 378 mVppd, 0.90 UI at slow | 120 mVppd, 0.55 UI at slow | lane bench | schematic |
| drift of the sampling phase over the compared window (VCO started 3 MHz low) | -0.0003 UI at tt | within 0.05 UI | lane bench, tt | schematic |
| analog lane energy | 16.1 pJ/bit at tt | 20 (stretch 12) | lane bench, tt | schematic |
| full 1:64 from the 16 Gb/s input to the word, 512 bits | 0 errors at every corner | 0 | demux bench | schematic |
| model peak-distortion eye against the lane's eye | 1.0% apart at tt, 7.2% at slow | 20% | model and lane benches | model |
| largest npn13G2 Vce at the lane's operating point | 1.428 V at tt, 1.338 slow, 1.449 slow_cold, 1.534 fast | 1.6 V | lane operating point | schematic |
| largest sg13_lv terminal difference at the lane's operating point | 1.247 V at tt, 1.198 slow, 1.158 slow_cold, 1.326 fast | 1.32 V | lane operating point | schematic |
| VCO range holding 8 GHz (all band codes against vf) | 6.36 to 11.45 GHz at tt, 5.27 to 9.22 slow, 5.23 to 9.43 slow_cold, 7.26 to 13.43 fast | 7.7 to 8.3 GHz | model bench | schematic |
| vf travel against one band step plus twice the 165 K drift | 1.016 / 0.955 GHz at tt, 0.545 / 0.507 slow, 1.069 / 0.468 slow_cold, 1.693 / 1.506 fast | travel the larger | model bench | schematic |
| channel SDD21 loss at 8 GHz | 10.25 dB | 10.0 to 10.5 | model bench | model of the board |
| pad and ESD capacitance per side at 8 GHz | 213 fF at tt, 212 slow, 207 slow_cold, 217 fast | 200 or more | model bench | schematic |
| jitter transfer peaking at 0.1 UIpp | 0.088 dB at tt with the peak search; 0.068 tt, 0.059 slow, 0.071 slow_cold, 0.091 fast at the seven fixed frequencies before it, which read 0.009 to 0.017 dB under the peak (System model note, Jitter transfer peak) | 0.1 dB | model bench, loop gains, pump current and loop filter from the block runs at each corner | model |
| acquisition from either band edge on PRBS31 (RTL closed around the acquisition model, worse edge) | 18.1 us at tt, 21.6 slow, 19.7 slow_cold, 17.3 fast | 25 us | model bench, RTL in Icarus on the corner's own band ends, gains and loop filter | model |
| logic bench cases, failures, unknown output bits after reset | 14 cases, 0 failures, 0 unknowns | 8 or more, 0, 0 | logic bench | model |
| planted lock-rule fault (drops the transition-density test) | twice_rate locks at 16.00 GHz, so logic_failures fails | caught | logic bench on a patched copy | model |
| sampler offset, 30 fixed-seed mismatch samples | mean -0.8 mV, 3 sigma 21 mV | 10 mV | offset bench, tt | schematic |

Supply currents at tt, lane bench: input and CTLE 8.2 mA, VCO with band DAC and clock buffers 24.6 mA, samplers with phase detector and pumps 24.1 mA, frequency detector 12.2 mA, CML demultiplexer and dividers 29.0 mA, bias 1.6 mA (all at 2.5 V), converters and clock divider 4.6 mA, one CMOS 1:8 branch 0.25 mA (counted eight times in the energy), the seven other branches' first stages 0.36 mA and bias 0.31 mA at 1.2 V.

Not met or not built yet, as `signoff/pending` lists: the lane's errors at slow and slow_cold (10 and 25 in 349 bits) and so the slow eye, the largest MOS terminal difference at fast (a dynamic node of the CMOS clock divider), the sampler offset (met by a redrawn sampler that is not yet in the lane), the lane's phase drift and the model's eye agreement at tt (with the PTAT band_dac the loop is still pulling the phase in across the shorter compared window), the logic's flow, fd_count at slow, vi_mon and the vf preset in the lane, the monitor, the VCO layout, the circuit and layout faults, and the blocks that fail at the crossed corners (crossed corners note).

Cost. Each bench prints its CPU time in the CI log, and the lane bench prints each step with its CPU and wall seconds. On a loaded machine the lane bench took 4833 CPU-s at tt and 7128 at slow with the 800 UI run, against 1200 a corner; the run is now about a third shorter. The demux bench took 1963 to 2078 CPU-s against 900, the model bench 452 to 549 CPU-s against 240 (1275 at fast, where the ring runs take three times as long with the PTAT band_dac), and the logic bench 357 to 373 CPU-s against 180. Bringing them within budget is still open.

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

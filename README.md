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

RESULTS

## Commands

Two commands set up and run everything on a fresh machine with the tools below:

| Command | What it does |
|---|---|
| `make` | the main job: the transistor lane at typical, its table of figures (build/lane_tt.txt) and its eye (doc/img/eye_tt.png) |
| `bash .ci/run` | installs the packages the project uses, builds the netlists from the xschem sources, runs the project's tests, runs `signoff run` on every configuration in `signoff/` and prints `signoff/pending` |

Other targets: `make model`, `make demux` (with `CORNER=slow` and so on), `make r4` (the lane with the transmitter stepped and vf offset) and `make fd-r1` (the frequency detector against VCO offsets and data patterns).

The project needs ngspice 45, xschem 3.4.7, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3.11 with the packages in requirements.txt, and `signoff`, the sign-off command of this design flow. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. Every row of the specification that is not met yet, and every cell and fault not built yet, stands in `signoff/pending` with its reason, and CI prints that list.

## Layout of the sources

| Folder | Contents |
|---|---|
| xschem/ | one leaf cell a schematic; doc/blocks.rst gives their ports and signal levels |
| spice/ | the hand-written levels above the leaves (cdr, demux, lane) and the channel |
| tools/schematics/ | the generators of the leaf schematics and block benches that are written by script, each named in the files it writes |
| benches/blocks/ | block testbenches used while designing, each run with `python3 -m waira.sim DECK --corner tt` |
| waira/ | the command benches (`python3 -m waira.bench model`, `lane`, `demux`), measurements, channel, model |
| tests/ | tests of the project's own measurement and model code |
| doc/ | the design review table, block notes with their design failures, and plots |

# Hamper

Hamper is the energy-detection baseband of a non-coherent binary PPM receiver for chip-to-chip links inside a server chassis, designed at transistor level on IHP SG13G2 with the 1.2 V `sg13_lv` devices, `cap_cmim` and `rppd`. It sits behind a wideband LNA and decides, for every 800 ps symbol, which of its two 400 ps slots held a 10 GHz burst. It runs at 1.25 Gb/s and calibrates its own decision offset at start-up.

The differential burst from the LNA is AC-coupled into a flipped-voltage-follower self-mixing squarer with a diode-connected load. A replica squarer at zero input gives the same DC, and the Gm subtracts it with a gain of 6 before a cascode output mirror with a 3-bit gain code. A slow servo trims the replica path so that the output mirror runs at its set current whatever the mismatch of the squarers, and PMOS copies of the servo's set reference return half of the output DC at the Gm output. The Gm current is steered in turn into four 200 fF integrators, each made of four 50 fF MIM units. Each integrator integrates for one slot, holds while its pair is compared, and resets to VDD until just before its next slot. Two 2:1 muxes pass the held pair to a StrongARM comparator, an SR latch keeps its decision through precharge, and a TSPC flip-flop registers it on DOUT on the falling strobe.

Every slot boundary is an edge of CLK. A latch splits CLK into two complementary edges that differ by less than 2 ps at the four corners of the sign-off, and each steering gate opens on the clock level of its slot within a phase-decoded enable that spans the slot with margin, so the phases may move by ±50 ps against CLK without moving a boundary. The pair under comparison stays joined to the comparator inputs while it resets, so those inputs return to VDD before the next pair is joined. The Gm delays the charge of a burst by 260 to 360 ps over the corners and the decoder opens each window 200 to 466 ps after its CLK edge, so the windows trail the bursts (see Timing).

The comparator's offset is trimmed by 5 binary-weighted MOS varactors on one of its internal drain nodes, chosen by a sign bit, with a half-LSB unit on the other side during the search. After reset a successive-approximation calibrator resolves the sign and then the five magnitude bits, each from a majority of seven decisions at zero input, and holds the code. A kit clock gate then stops its clock.

```
 INP/INN ──> squarer ──> Gm (x1..x4 legs) ──> 1:4 steering ──> C1 C2 C3 C4 ──> 2:1 mux pair ──> StrongARM ─> SR ─> TSPC ──> DOUT
 (LNA, 250 Ω) | replica    GAIN[2:0], servo        ^ decoder (PH0..PH270, CLK)                  ^ trim 5b + ½ + sign        |
              IBIAS 20 µA                                                                         calibrator <────────────────┘
```

## Getting started

You need the tools listed below on your PATH, with the PDK under `$PDK_ROOT`. On a fresh machine, run the chain at the typical corner and print its decisions with:

    make chain

run the offset bench, with the calibrator in the loop, at one corner with:

    make offset CORNER=ss_1p08V_m20C

and build everything and run the tests and the whole sign-off with:

    make check

`make check` draws the core, runs the tests, and runs `signoff run` on both configurations, `signoff/hamper.toml` (the chain, its blocks, the model, the logic and the calibrator's place and route) and `signoff/core.toml` (the drawn core and its offset rows), side by side. `.ci/run` installs the Python packages, runs `make check` and prints the open items. Other targets, run by hand:

| Target | Does |
|---|---|
| `make layout`, `make plots` | draws the core into `build/layout/`, and redraws `doc/layout.png` |
| `make ber-curve` | fits the model at typical and writes its BER curve into `runs/` and `doc/ber_curve.png` |
| `make search` | bisects each corner's smallest error-free amplitude and appends the runs to `runs/search.csv` |
| `make crossings` | runs the block benches at the crossing corners, recorded in `runs/crossings.md` |
| `make calibrator-flow` | takes the calibrator through the kit's OpenROAD flow into `build/flow/` |

## Tools

| Tool | Used for |
|---|---|
| `signoff` | the project's sign-off. It runs every bench at every corner and judges each figure against the specification. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`. |
| ngspice 45 with XSPICE `d_cosim` | transistor-level simulation, with the calibrator's RTL in Icarus Verilog |
| Icarus Verilog, Yosys (`read_slang`) | the calibrator's bench and its synthesis to kit cells for the transistor benches |
| OpenROAD-flow-scripts (`$FLOW_HOME`) with OpenROAD and OpenSTA | the calibrator's place and route, timed on the routed netlist at the slow and fast corners |
| Python 3 with numpy and pytest | stimuli, measurements and their tests |
| KLayout's Python module (`$PYTHON_EXE`, or `python3` with `klayout`) | the core's layout from the kit's PCells, and its plot |

## Signal interface

| Signal | Direction | Domain | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | supply and ground |
| INP, INN | input | AC-coupled | differential burst from the LNA |
| IBIAS | input | VDD | 20 µA bias current sunk by the IP, every bias is mirrored from it |
| CLK | input | VDD | 1.25 GHz symbol clock, rising 50 ps after the phase edges that start slots 0 and 2 |
| PH0, PH90, PH180, PH270 | input | VDD | 625 MHz quadrature phases, slot k is the AND of two adjacent phases |
| GAIN[2:0] | input | VDD | Gm gain code, 111 for every figure here |
| RST_N | input | VDD | asynchronous reset of the calibrator, active low |
| DOUT, DOUTB | output | VDD | registered decision, 1 when the late slot held the burst |
| DONE | output | VDD | high once the trim code is held |

## Timing

Times are given from the phase edge that starts a symbol's first slot, at 1.25 Gb/s, from `signoff sim` of the `decoder` bench on the schematics at commit 7c8a57a.

| Event | tt_1p20V_27C | ss_1p08V_85C | ff_1p32V_m20C |
|---|---|---|---|
| early window opens | 346 ps | 515 ps | 250 ps |
| late window closes | 1.13 ns | 1.30 ns | 1.04 ns |
| strobe rises | 1.19 ns | 1.38 ns | 1.09 ns |

The benches start each burst 100 ps after its phase edge, which puts the windows 150 to 420 ps behind the bursts over the corners. The phases may sit anywhere from 0 to 100 ps ahead of CLK. The benches read DOUT 2.0 ns after the symbol starts, and DOUT holds each decision for one symbol period. At 1.08 V the decision still reaches DOUT a symbol late (see Open items).

## Layout

The core (`hamper_core`: integrators, steering, reset and mux switches, StrongARM, decision latch and trim) is drawn by `layout/hamper_core.py`, a KLayout script that `make layout` runs with the kit's PCells into `build/layout/hamper_core.gds`. The sixteen 50 fF units form a 4 × 4 common-centroid array inside a ring of grounded dummies. Each unit's bottom plate is its integrator, and the top plates form one grounded sheet. C1 and C2 hold the outer inner columns and C3 and C4 the centre ones, so the two integrators of each pair see the same wiring. Below the array, the switches, the comparator and the trim sit in rows mirrored about the array's axis, with the early side on the left. Each device reaches a Metal4 track in the channel above its row, and nets that leave a row run on Metal5. Ports are labelled on Metal5 in the top cell.

![Drawn core](doc/layout.png)

The core measures 84.5 µm × 134.9 µm (11396 µm² of bounding box, the figure `hamper_core.area_um2` of the CI run named under Results), larger than the 80 µm × 80 µm that the plan allows, because every device has its own stub columns and the quiet nets keep empty tracks beside them. The kit's DRC deck finds nothing, LVS matches all 130 devices and 29 ports, and every bench of both configurations simulates the C-only extraction. `make plots` redraws the picture.

The extraction shows what the schematic's wire loads missed. The Gm output carries about 41 fF, half of it the grounded shield tracks that keep the select lines off it, and the integrators 47 to 50 fF each, matched within 1.2 fF in each pair. The comparator's drain nodes and latch outputs match within 0.1 fF, but the latch outputs carry about 25 fF each, which is too much for the first cut's StrongARM (see Open items).

## Results

<!-- results: written by doc/results.py from the last signoff run; do not edit by hand -->
Run: `signoff run signoff/hamper.toml` in `.ci/run` on a clone of commit deb7352, verdict OPEN. Every figure below comes from that run. The core is simulated from the extraction of its layout, the squarer, Gm, decoder and flip-flop from their schematics, and the calibrator as RTL in d_cosim or as kit cells where the bench says so. The tool's status column says schematic for every simulated row, because each bench holds schematic blocks.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| PRBS6 errors at 50 mV peak, calibrated code, transistors, typical | at most 0 | 31 | errors | tt_1p20V_27C | 31 | 31 | missed on the schematic |
| PRBS6 errors at 50 mV peak, each corner's calibrated code, transistors | at most 0 | 31 | errors | tt_1p20V_27C | 31 | 31 | missed on the schematic |
| PRBS6 errors at 20 mV peak, transistors with the extracted core | at most 0 | 35 | errors | ff_1p32V_m20C | 31 | 35 | missed on the schematic |
| symbol clock cycles from reset release to a held trim code, transistors with the logic | at most 96 | 63 | cycles | tt_1p20V_27C | 63 | 63 | met on the schematic |
| Gm bandwidth at the maximum gain code into its integrator load, schematic | at least 1 | 1.0694 | GHz | ss_1p08V_85C | 1.0694 | 1.6195 | met on the schematic |
| phase margin of the squarer's flipped-voltage-follower loop | at least 45 | 82.739 | deg | ff_1p32V_m20C | 82.739 | 84.771 | met on the schematic |
| phase margin of the Gm's flipped-voltage-follower current input | at least 45 | 59.082 | deg | ss_1p08V_m20C | 59.082 | 65.796 | met on the schematic |
| phase margin of the Gm's replica servo | at least 45 | 85.138 | deg | ff_1p32V_m20C | 85.138 | 97.86 | met on the schematic |
| supply power at 1.2 V and 1.25 Gb/s, logic included, transistors | at most 6 | 5.2119 | mW | tt_1p20V_27C | 5.2119 | 5.2119 | met on the schematic |
| model against transistors, differential integrator voltage at the decision instant, 20 mV burst, noise off | at most 20 | 33.57 | % | tt_1p20V_27C | 33.57 | 33.57 | missed on the schematic |
| self-checking calibrator bench around the model, and the reset test in Icarus | at most 0 | 0 | failures | tt_1p20V_27C | 0 | 0 | met |
| calibrator outputs that are unknown after reset in Icarus | at most 0 | 0 | outputs | tt_1p20V_27C | 0 | 0 | met |
| worst setup slack of the routed calibrator at the slow and fast corners, 5% derate | at least 0 | 0.006 | ns | tt_1p20V_27C | 0.006 | 0.006 | met |
| worst hold slack of the routed calibrator at the slow and fast corners, 5% derate | at least 0 | 0.111 | ns | tt_1p20V_27C | 0.111 | 0.111 | met |
| detailed-route violations of the calibrator | at most 0 | 0 | violations | tt_1p20V_27C | 0 | 0 | met |
| PRBS6 errors at 2.5 Gb/s and 50 mV peak, transistors, typical | at most 0 | 63 | errors | tt_1p20V_27C | 63 | 63 | missed on the schematic (stretch) |
| model bit error rate at 15 mV peak | at most 0.001 |  | BER |  |  |  | not measured (stretch) |
| Gm bandwidth at code 111 with the replica subtraction under fixed-seed mismatch, schematic | at least 1 | 1.3191 | GHz | tt_1p20V_27C sample 8 | 1.3191 | 1.4998 | met on the schematic |
| skew of the split CLK edges that open the early and late windows, schematic | at most 3 | 1.717 | ps | tt_1p20V_27C | 0.49 | 1.717 | met on the schematic |
| break-before-make gap of the steering gates, schematic | at most 20 | 15.598 | ps | ss_1p08V_m20C | 7.177 | 15.598 | met on the schematic |
| gate closes, strobe, mux release and reset in their order in every hold slot, schematic | at least 1 | 1 |  | tt_1p20V_27C | 1 | 1 | met on the schematic |
| shortfall of a 200 fF integrator from VDD at the end of its reset, from 0.6 V, schematic | at most 1 | 0 | mV | tt_1p20V_27C | 0 | 0 | met on the schematic |
| decision signal-to-noise ratio at 20 mV with the windows 300 ps behind the burst, from .noise of the squarer and Gm weighted by the difference of two 400 ps windows, schematic | at least 1 | 0.83673 |  | ss_1p08V_85C | 0.83673 | 1.2648 | missed on the schematic |

Run: `signoff run signoff/core.toml` in `.ci/run` on a clone of commit deb7352, verdict OPEN. Every figure below comes from that run. The core is simulated from the extraction of its layout, the squarer, Gm, decoder and flip-flop from their schematics, and the calibrator as RTL in d_cosim or as kit cells where the bench says so. The tool's status column says schematic for every simulated row, because each bench holds schematic blocks.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| residual decision offset after trim with the calibrator, referred to the integrator output, worse pair | at most 3 |  | mV |  |  |  | not measured |
| decision offset before trim, referred to the integrator output, worse pair, reported only | no limit |  | mV |  |  |  | not measured (stretch) |
<!-- end of results -->

The chain rows miss at every corner because, on the extracted core, the comparator is still regenerating when the strobe falls and the decisions do not follow the input (31 errors at 50 mV, the count of one symbol value in the pattern, and 31 to 35 at 20 mV). The calibrator still ends its search in 63 cycles at every corner. For the same reason 60 of the 64 offset samples ended without bracketing a trip point, and the four that did held the trim at its end stops with residuals of 14.3 to 19.5 mV, so the offset row shows no figure. The model agrees with the transistors within 34% at typical, and its comparator could not be fitted, so `ber_15mv` is not printed. The rows of the squarer, Gm, decoder, logic, flow and power are met, power at 5.21 mW.

The whole CI run took 1937 s of wall time on 8 cores (fresh clone of commit deb7352, `HOME` empty), against the 45 minutes (2700 s) that the specification allows, but fresh-clone runs of the same benches took 2203 s (commit 14d3576), 2728 s (commit 4af8851) and 2769 s (commit 10c8af1), and the length follows the machine's other load. The core configuration's offset samples set that length.

Every row's own figures come from the CI run named above the tables. Figures quoted elsewhere in this file name their `signoff sim` run.

## Open items

Every figure not met yet, and every part of the specification not built yet, is listed with its reason in `signoff/pending`, which CI prints. In short: on the schematic core the chain decided the PRBS6 pattern at 50 mV at typical and ff_1p32V_m20C and, with the third squarer, at 20 mV at typical, but on the extracted core the comparator is too slow for its drawn wiring and the decisions do not follow the input at any corner. At 1.08 V the strobe is also shorter than the comparator needs. The decision signal-to-noise ratio misses 1.0 at ss_1p08V_85C, the trim's LSB spreads beyond its window, the Gm's current gain is x15.6 against about x50, and the CI run is longer than 45 minutes.

## CPU time

One run at one corner on one thread. The "Before" column is the wall time of each run in the CI run of commit bd50508 (8 cores shared by both configurations). The "Now" column is CPU time from `signoff sim` runs on the schematics with the deck settings of this commit, before the core was drawn; the extracted core adds about 600 capacitors to every bench that holds it.

| Bench | Before | Now | Target |
|---|---|---|---|
| `chain` (167 ns, calibrator in d_cosim) | 24 to 40 min | 9.2 to 10.0 min | 10 min |
| `fast` (85 ns) | 21 min | 5.3 min | none |
| `power` (17 ns held and 9 ns calibrating, calibrator as kit cells) | 16 min | 10.2 min | 15 min |
| `offset` (86 ns, calibrator in d_cosim) | 3.0 to 6.7 min a sample | 2.4 to 3.6 min a sample | 150 s |
| `model` (block runs, Icarus model, one burst) | none | 3.9 to 6.2 min | none |
| `flow` (the calibrator through OpenROAD, 2 cores) | none | 3 to 4 min | none |
| `gm_ac`, `fvf_loop` (AC, `.noise` and short transients) | 16 to 38 s | about 20 s | 20 s |
| `decoder` | about 11 s | about 11 s | none |
| `logic` (Icarus) | about 1 s | about 1 s | none |

The chain, fast and power decks integrate with trap at a 10 ps step limit and reltol 1e-3, and restore ngspice's truncation tolerance, which it lowers as soon as an XSPICE bridge is present (see the design notes). The offset samples at ff_1p32V_m20C still take about 215 s.

## Where things are

| View | Place |
|---|---|
| Schematics, one subcircuit a file | `circuits/` (`hamper.spice` joins them) |
| Benches (ngspice decks) | `benches/` |
| Calibrator RTL and its bench | `rtl/` |
| Synthesis, timing and held-state scripts | `flow/` |
| Stimuli and measurement code | `hamper/`, with tests in `tests/` |
| Sign-off configurations, locked limits and open items | `signoff/` |
| Layout script of the core | `layout/` |
| Design review, design notes, layout plot and its script | `doc/` |

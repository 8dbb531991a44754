# Hamper datasheet

Hamper is the energy-detection baseband of a non-coherent binary PPM receiver for chip-to-chip links inside a server chassis. It takes the differential output of a wideband LNA, and for every 800 ps symbol it decides which of the two 400 ps slots held a 10 GHz burst. It runs at 1.25 Gb/s on IHP SG13G2 with the 1.2 V `sg13_lv` devices, `cap_cmim` and `rppd`, and it calibrates its own decision offset after reset.

## Block diagram

```
 INP/INN ──> squarer ──> Gm (x1..x4 legs) ──> 1:4 steering ──> C1 C2 C3 C4 ──> 2:1 mux pair ──> StrongARM ─> SR ─> TSPC ──> DOUT
 (LNA, 250 Ω) | replica    GAIN[2:0], servo        ^ decoder (PH0..PH270, CLK)                  ^ trim 5b + ½ + sign        |
              IBIAS 20 µA                                                                         calibrator <────────────────┘
```

The squarer is a flipped-voltage-follower self-mixing pair with a diode-connected load. A replica at zero input sets the DC that the Gm subtracts, and a slow servo holds the Gm's output mirror at its set current whatever the mismatch of the squarers. The Gm current is steered in turn into four 200 fF integrators. C1 and C2 form the early-late pair of one symbol and C3 and C4 that of the next. Each integrator integrates for one slot, holds while its pair is compared, and resets to VDD before its next slot. A StrongARM comparator decides each pair on the strobe, an SR latch keeps the decision, and a TSPC flip-flop puts it on DOUT on the falling strobe. The comparator's offset is trimmed by 5 binary-weighted capacitors on its internal drain nodes, with a sign bit and a half-LSB unit, and a successive-approximation calibrator sets the code after reset.

## Pins

| Pin | Direction | Domain | Description |
|---|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V | supply and ground |
| INP, INN | input | AC-coupled | differential burst from the LNA, through its 250 Ω output |
| IBIAS | input | VDD | 20 µA bias current sunk by the IP, every bias is mirrored from it |
| CLK | input | VDD | 1.25 GHz symbol clock with a 50% duty cycle |
| PH0, PH90, PH180, PH270 | input | VDD | 625 MHz quadrature phases; slot k is the AND of two adjacent phases |
| GAIN[2:0] | input | VDD | Gm gain code |
| RST_N | input | VDD | asynchronous reset of the calibrator, active low |
| DOUT, DOUTB | output | VDD | registered decision, 1 when the late slot held the burst |
| DONE | output | VDD | high once the trim code is held |

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | -20 to 85 °C |
| Symbol rate | 1.25 Gb/s (800 ps symbol, two 400 ps slots) |
| CLK | 1.25 GHz, 50% duty cycle, rising at the start of slots 0 and 2 and falling at the start of slots 1 and 3 |
| Phases | PH0 to PH270 may lead CLK by 0 to 100 ps, so ±50 ps about the benches' 50 ps |
| Gain code | GAIN = 111 for every figure in this datasheet |
| Bias | 20 µA into IBIAS |
| Burst timing | each burst starts 100 ps after the phase edge of its slot, which puts the windows behind the bursts by the Gm's delay |
| Source | 250 Ω differential source (the LNA's output), AC-coupled |

Every slot boundary is an edge of CLK. A latch splits CLK into two complementary edges, and each steering gate opens on the level of CLK within an enable that the phases decode, so the phases can move against CLK without moving a boundary. Only the 50% duty cycle has been simulated. Another duty cycle shortens one of the two slots of each pair, which appears as offset.

## Using the IP

Hold RST_N low for at least 4.3 µs after VDD and IBIAS have reached their levels, so that the Gm's servo has settled before the calibration starts, then release it with zero input at INP and INN. 4.3 µs is the slowest start-up time that `fvf_loop` printed (`startup_us`, 4.26 µs at ss_1p08V_85C; 2.10 to 2.77 µs at the other corners) in the CI run of commit deb7352, on the schematics of the squarer and Gm, from a 20 ns supply ramp with every node started at zero and 20 µA into IBIAS, to the Gm's output current within 1% of its operating point. The calibrator holds code 0 for seven decisions, sets the sign so that the trim opposes the majority, and then tries each magnitude bit from the MSB, keeping it unless the majority of seven decisions flips. DONE rises when the code is held, at most 96 symbol clock cycles after RST_N rises, and a clock gate then stops the calibrator's clock until the next reset. Send data only once DONE is high.

DOUT carries each symbol's decision from the falling strobe of the hold slot that follows its late slot. The benches read DOUT 2.0 ns after the start of the symbol at 1.25 Gb/s, and DOUT holds each decision for one symbol period. DOUTB is its complement.

## Results

The tables below are written by `doc/results.py` from the last CI run, which runs `signoff run` on `signoff/hamper.toml` (the chain, its blocks and the logic) and `signoff/core.toml` (the drawn core's offset rows). Each row names its bench and the source of its figure.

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

From `signoff run signoff/hamper.toml` (the run named above).

| Row | Unit | tt_1p20V_27C | ss_1p08V_85C | ss_1p08V_m20C | ff_1p32V_m20C |
|---|---|---|---|---|---|
| function_typical | errors | 31 |  |  |  |
| function_corners | errors | 31 | 31 | 31 | 31 |
| sensitivity_extracted | errors | 31 | 31 | 31 | 35 |
| calibration_time | cycles | 63 | 63 | 63 | 63 |
| gm_bandwidth | GHz | 1.426 | 1.069 | 1.283 | 1.619 |
| squarer_stability | deg | 84.14 | 84.77 | 83.9 | 82.74 |
| gm_follower_stability | deg | 61.19 | 65.8 | 59.08 | 59.43 |
| gm_servo_stability | deg | 85.36 | 86.15 | 97.86 | 85.14 |
| power | mW | 5.212 |  |  |  |
| model_agreement | % | 33.57 |  |  |  |
| logic_bench | failures | 0 |  |  |  |
| logic_unknowns | outputs | 0 |  |  |  |
| flow_setup_slack | ns | 0.006 |  |  |  |
| flow_hold_slack | ns | 0.111 |  |  |  |
| flow_route_violations | violations | 0 |  |  |  |
| function_2g5_typical | errors | 63 |  |  |  |
| gm_bandwidth_mismatch | GHz | 1.319 to 1.5 |  |  |  |
| decoder_splitter_skew | ps | 1.717 | 0.936 | 0.49 | 1.553 |
| decoder_steering_gap | ps | 10.55 | 14.98 | 15.6 | 7.177 |
| decoder_event_order |  | 1 | 1 | 1 | 1 |
| decoder_reset_settling | mV | 0 | 0 | 0 | 0 |
| decision_snr |  | 1.06 | 0.8367 | 1.265 | 1.1 |

Run: `signoff run signoff/core.toml` in `.ci/run` on a clone of commit deb7352, verdict OPEN. Every figure below comes from that run. The core is simulated from the extraction of its layout, the squarer, Gm, decoder and flip-flop from their schematics, and the calibrator as RTL in d_cosim or as kit cells where the bench says so. The tool's status column says schematic for every simulated row, because each bench holds schematic blocks.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| residual decision offset after trim with the calibrator, referred to the integrator output, worse pair | at most 3 |  | mV |  |  |  | not measured |
| decision offset before trim, referred to the integrator output, worse pair, reported only | no limit |  | mV |  |  |  | not measured (stretch) |

From `signoff run signoff/core.toml` (the run named above), no row gave a figure.
<!-- end of results -->

## Power and area

| Figure | Value | Source |
|---|---|---|
| Supply power at 1.2 V, 27 °C, 1.25 Gb/s, calibrator held | 5.21 mW | `power`, CI run of commit 10c8af1, extracted core with the other blocks from their schematics |
| Core bounding box | 84.5 µm × 134.9 µm, 11396 µm² | `hamper_core.area_um2`, same run |

## Bit error rate

![Model BER against amplitude](ber_curve.png)

The curve comes from the real-number model (`model/hamper_model.sv`), with the parameters that the `model` bench fitted at tt_1p20V_27C in the CI run of commit 10c8af1, and `hamper.ber` wrote it into `runs/ber_curve.csv` with the command that made it (`make ber-curve` fits and writes it in one step). The model puts 2.3 mV of early-late difference on an isolated 20 mV burst, where `gm_ac`'s ideal windows give 10.5 mV, so the curve lies well above Q of `gm_ac`'s decision signal-to-noise ratio (0.29 against 0.14 at 20 mV). The model follows the chain's own windows, which split a burst more evenly between the two slots than `gm_ac` assumes, and its figure agrees with the transistors within 34%. Its noise is an estimate: a Gaussian charge per slot from `.noise` of the squarer and Gm, weighted by the difference of the two windows, plus the squarer's signal-times-noise term. The noise of the switches, the comparator and kT/C is not included. The model's comparator offset could not be fitted on the extracted core, whose decisions do not follow the input, so the curve holds the trim at code 0 and sets the offset from the two pairs at rest. Take the curve as an estimate of what the squarer and Gm allow, not as a measured figure of the whole receiver.

## Minimum error-free amplitude

`make search` bisects, at each corner, the smallest amplitude at which `chain` makes no error over 126 PRBS6 symbols on the extracted core, and appends each run with its command to `runs/search.csv`. No corner is error-free on the extracted core at this release (see Limitations), so no search has been recorded. On the schematic core the chain made no error at 20 mV at tt_1p20V_27C.

## Limitations

- The drawn comparator is too slow for its wiring. OE and OL carry about 25 fF and the SR latch's outputs about 40 fF, so at typical the StrongARM has not regenerated when the strobe falls, and on the extracted core the decisions do not follow the input. The results above that come from `chain`, `offset` and `model` show this.
- At 1.08 V the strobe is shorter than the comparator needs even on the schematic core, so the slow corners decided one symbol late there.
- The decision signal-to-noise ratio is 0.84 at ss_1p08V_85C against the 1.0 that the design targets.
- The trim's LSB spreads from 0.49 to 2.08 mV over the corners against a window of 0.9 to 1.5 mV.
- The stretch row at 2.5 Gb/s is not met: the decoder and the Gm's delay take more than a 200 ps slot.

Every open item is listed with its best figure in `signoff/pending`, and each failure met in design, with its cause and fix, in the design notes (`doc/notes.rst`).

## Layout

![Drawn core](layout.png)

`layout/hamper_core.py` draws the core from the kit's PCells: the sixteen 50 fF units in a 4 × 4 common-centroid array inside a ring of grounded dummies, and below it the switches, the comparator and the trim in rows mirrored about the array's axis. C1 and C2 take the outer inner columns and C3 and C4 the centre ones, so the two integrators of each pair carry the same wiring. The Gm output, the integrators and the comparator inputs run on tracks with empty neighbours, and the Gm output is flanked by grounded tracks, because a select line beside it moved its charge by several millivolts.

# Crossing runs

Besides typical, the locked corners pair slow transistors with the low supply at either temperature, and fast transistors with the high supply when cold. The specification's ranges (1.08 to 1.32 V, -20 to 85 °C, MOS tt, ss or ff, passives typ, wcs or bcs) also allow fast transistors that are hot at the low supply, and passives that run against the transistors. These runs take each block's shortest bench to those crossings once, outside CI. Every figure below comes from `signoff sim` on the schematics with `runs/crossings.toml`, one corner per command, run on 2026-12-21 on commit 7c8a57a. The waveforms quoted under the failures come from the same decks, rerun in ngspice with the named nodes written out.

## Corners

| Corner | MOS | VDD | Temperature | res, cap, hbt |
|---|---|---|---|---|
| `ff_1p08V_85C` | ff | 1.08 V | 85 °C | bcs |
| `ff_1p08V_85C_typ` | ff | 1.08 V | 85 °C | typical |
| `ss_1p08V_m20C_bcs` | ss | 1.08 V | -20 °C | bcs |
| `ff_1p32V_m20C_wcs` | ff | 1.32 V | -20 °C | wcs |
| `ss_1p08V_m20C` | ss | 1.08 V | -20 °C | wcs (the locked corner, for the phase offsets) |

## Running them

You run every case, two at a time, with:

    make -j 2 crossings

Each case is one `signoff sim` command, and `make crossing-BENCH-CORNER` runs one of them alone (for example `make crossing-offset-ss_1p08V_m20C_td100p`). The target prints the judged figures of every case at the end, and `runs/crossings.log` holds that list for the runs below. The console of each case goes to `build/crossings/`, and its deck, log and waveform table to `build/signoff/crossings/BENCH_CORNER/`. The commands have this form:

    signoff sim runs/crossings.toml gm_ac --corner ff_1p08V_85C --samples 0 -j 1 -D reltol=1e-4 --out build/signoff/crossings/gm_ac_ff_1p08V_85C
    signoff sim runs/crossings.toml offset --corner ss_1p08V_m20C --samples 0 -j 1 -D reltol=1e-3 --at td=100p --out build/signoff/crossings/offset_ss_1p08V_m20C_td100p

The offset bench runs at `reltol=1e-3`, as in the core's own configuration, and the other benches at `1e-4`, as in the chain's. The bench parameter `td` is the delay of CLK behind the phases, 50 ps when it is not set. Note that `--at td=...` takes effect even though the deck sets `td` itself, because signoff repeats the parameter after the deck's own line and ngspice keeps the last one.

## Limits

| Figure | Bench | Limit | Source |
|---|---|---|---|
| `bandwidth_ghz` | `gm_ac` | at least 1 | the specification, Gm bandwidth |
| `decision_snr` | `gm_ac` | at least 1 | the specification, decision noise (open, 0.34 to 0.46 at the locked corners) |
| `phase_margin_deg`, `follower_margin_deg`, `servo_margin_deg` | `fvf_loop` | at least 45 | the specification, loop stability |
| `event_order_ok` | `decoder` | 1 | the architecture, Signalling and timing |
| `int_gap_max_ps` | `decoder` | at most 20 | the architecture, Signalling and timing |
| `splitter_skew_ps` | `decoder` | at most 3 | the architecture, Signalling and timing |
| `residual_mv` | `offset` | at most 3 | the specification, offset after trim |
| `untrimmed_mv`, `held_code` | `offset` | reported | |

## Fast and hot at low supply

| Figure | `ff_1p08V_85C` | `ff_1p08V_85C_typ` | Met |
|---|---|---|---|
| `bandwidth_ghz` | 1.241 | 1.290 | yes |
| `decision_snr` | 0.310 | 0.323 | no (open) |
| `phase_margin_deg` | 59.1 | 58.8 | yes |
| `follower_margin_deg` | 71.8 | 70.3 | yes |
| `servo_margin_deg` | 73.0 | 75.9 | yes |
| `event_order_ok` | 1 | 1 | yes |
| `int_gap_max_ps` | 7.9 | 8.2 | yes |
| `splitter_skew_ps` | 6.29 | 6.33 | **no** |
| `residual_mv` | 1.14 | 0.90 | yes |
| `untrimmed_mv` | 10.46 | 9.42 | |
| `held_code` | 4 | 3 | |

Every run ended with exit status 0.

## Passives against transistors

| Figure | `ss_1p08V_m20C_bcs` | `ff_1p32V_m20C_wcs` | Met |
|---|---|---|---|
| `bandwidth_ghz` | 1.361 | 1.792 | yes |
| `decision_snr` | 0.435 | 0.397 | no (open) |
| `phase_margin_deg` | 55.7 | 58.8 | yes |
| `follower_margin_deg` | 61.9 | 59.3 | yes |
| `servo_margin_deg` | 89.5 | 101.6 | yes |
| `event_order_ok` | 1 | 1 | yes |
| `int_gap_max_ps` | 15.8 | 7.1 | yes |
| `splitter_skew_ps` | 0.37 | 1.58 | yes |
| `residual_mv` | 12.16 | 0.57 | **no** at `ss_1p08V_m20C_bcs` |
| `untrimmed_mv` | 12.30 | 4.68 | |
| `held_code` | 3 | 2 | |

Every run ended with exit status 0.

## Phases against CLK

The offset bench ran at `ss_1p08V_m20C` with the phases 50 ps early and 50 ps late against CLK, and once at the nominal 50 ps for reference.

| Figure | `td=0p` | `td=50p` (nominal) | `td=100p` | Met |
|---|---|---|---|---|
| `residual_mv` | 10.65 | 9.98 | 10.51 | **no** |
| `untrimmed_mv` | 10.85 | 10.44 | 10.64 | |
| `held_code` | 3 | 3 | 0 | |
| pair A trip, held code (mV) | 10.65 | 9.98 | 10.51 | |
| pair B trip, held code (mV) | -0.77 | -0.60 | -0.50 | |
| zero input, pair A and B (mV) | -4.39, -4.40 | -3.44, -3.45 | -2.63, -2.67 | |

Every run ended with exit status 0. The residual misses by the same amount with or without the phase offset, so the ±50 ps of skew is not what fails here. The zero-input difference moves by about 0.9 mV for each 50 ps, and by the same amount on both pairs, which the trim removes. No pair-specific start error from the reset order shows up.

## Failures and what the waveforms show

### Splitter skew at ff, 1.08 V, 85 °C

The clock splitter's skew is 6.3 ps at `ff_1p08V_85C` with either set of passives, against 3 ps allowed and 1.6 ps at `ff_1p32V_m20C_wcs`. The `decoder` deck was rerun with its latch and boundary nodes written out. On the rising CLK edge `latch_t` rises 97.5 ps after CLK, and on the falling edge `latch_c` rises 84.9 ps after CLK, so the splitter itself leaves 12.6 ps between the two slot-opening edges. The three-inverter boundary chains take 146.9 ps on the rising edge and 153.3 ps on the falling one, which makes up half of that. The latch nodes also cross 9.2 ps apart (`latch_crossing_ps`), where the splitter is meant to switch both together. As a result C1 and C3 integrate for 393 ps and C2 and C4 for 407 ps (`window_diff_ps` 13.5). The difference is the same for both pairs, so it appears as about 6.8 mV of common offset at 100 µA into 200 fF, which the trim covers at this corner (`residual_mv` 1.14). The row is still missed, and the splitter's balance between its direct and its delayed push must be made to hold at the fast, hot, low-supply crossing. It is listed here as open.

### Offset at the slow cold corner with either passives

`residual_mv` misses at `ss_1p08V_m20C_bcs` (12.2 mV) as it does at the locked `ss_1p08V_m20C` (10.0 mV), in each case on pair A while pair B lies within 1 mV. The `offset` deck was rerun at both corners with the comparator outputs (OE, OL) and the decision latch (LATP, LATN) written out. The strobe is 260 ps wide. With 2 to 3 mV at the comparator inputs, OE and OL come VDD/2 apart only 240 to 250 ps after the strobe rises, and in 11 to 14 of 103 evaluations not before it falls. The decision latch then changes state 400 to 510 ps after the strobe rises, that is, after the flip-flop has already registered it on the falling strobe. In some evaluations the latch never changes at all, because the comparator outputs precharge before the latch regenerates. DOUT therefore carries the previous evaluation's decision, and since the evaluations alternate between pair A and pair B, each pair's search reads the other pair's decisions. The brackets of the searches overlap (`bracket_mv` -1.3 to -1.6), and at `td=100p` the search with code 0 found pair A at -10.6 mV while the search with the held code, also 0, found it at +10.5 mV. The comparator and its latch must resolve within the strobe at 1.08 V and -20 °C before this row can be met. This is the known state of the chain at the slow corners, and the crossing with bcs passives adds nothing new to it.

### Decision signal-to-noise ratio

`decision_snr` reads 0.40 and 0.44 where the passives run against the transistors, within the 0.34 to 0.46 of the locked corners, and 0.31 to 0.32 at `ff_1p08V_85C`, slightly below them. It misses at every crossing, as it does at the locked corners.

### Decoder delays with no row of their own

The `decoder` bench also prints the strobe delay and the reset lead, which the architecture puts at 60 to 80 ps and which are open at the locked corners. At the crossings the strobe comes 41 ps (`ff_1p32V_m20C_wcs`) to 87 ps (`ss_1p08V_m20C_bcs`) after the late gate closes, and each reset ends 40 to 117 ps ahead of its slot. The order of events holds at every crossing (`event_order_ok` 1).

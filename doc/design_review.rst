Design review
=============

The plan was read against the specification by reviewers who had no part in it. They worked concrete cases by hand on the kit's model files and Liberty and ran no simulation. Each fault below was shown with a failing case, and the plan was fixed before any circuit was drawn. A second reading of the fixed plan added three cases (S1 to S3). The last column says whether the test or run that covers a fault exists in this repository now.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Exists
   * - R1
     - The TSPC flip-flop sampled the StrongARM on the edge that also precharges it, so a low output was already rising while the flop was transparent. Up to half of the PRBS6 decisions could be wrong.
     - serious
     - An SR latch holds the decision through precharge, and the TSPC registers the latch on the falling edge of the strobe, which the decoder ends before the mux moves.
     - ``chain`` at every corner, PRBS6 with its runs of six ones and five zeros
     - yes
   * - R2
     - Keeping the largest code that does not overshoot leaves a residual of up to one LSB. At an LSB of 1.9 mV the budget came to 3.4 mV against the 3 mV limit.
     - serious
     - A half-LSB unit on the other side is on during the search and off after DONE, so the held code lies within half an LSB of the offset. The LSB stays between 0.9 and 1.5 mV at every corner.
     - ``logic`` cases at k + 0.05 and k + 0.95 LSB of both signs, ``offset`` at the corner with the largest LSB
     - partly: the ``logic`` cases exist and pass, but ``offset`` still picks its code by a bench-side search
   * - R3
     - Four of the seven votes of a step fall on one capacitor pair and three on the other, and the leading pair alternates, so the code trims a mixture of both pairs.
     - moderate
     - The path difference has 1.5 mV of its own in the residual budget, and the residual is reported for the worse pair.
     - ``offset`` prints each pair's trip point, and the calibrator bench has a case with pair offsets of opposite sign
     - yes
   * - R4
     - 104 µA over 400 ps on 100 fF is 416 mV of droop, not 300 mV. At 50 mV and 1.08 V the late integrator fell to 0.45 V, below the floor of the output cascode and the comparator pair.
     - serious
     - Integrators of 200 fF and at most 132 µA of DC at the Gm output, for at most 270 mV of droop (300 mV with bcs capacitors).
     - ``chain`` prints the lowest integrator voltage at every corner
     - yes
   * - R5
     - At the output mirror's input, 9.4 µA gave the droop but a 1.2 GHz pole, and 16 µA gave 2 GHz but 512 mV of droop.
     - serious
     - The first mirror has gain 5 and subtracts the replica squarer's current, so the output mirror runs at about 14 µA with a DC-to-signal ratio near 11.
     - ``gm_ac`` at every corner, ``chain`` lowest integrator voltage
     - yes
   * - R6
     - At 20 µA per squaring device the conversion was 2 to 3 times below the planned 0.3 µA at 20 mV, and 30% lower again at 85 °C.
     - serious
     - The squaring devices carry 60 µA each at an f_T of at least 20 GHz.
     - ``gm_ac`` prints the squarer's slot-mean current at 20 mV at every corner
     - yes
   * - R7
     - The Gm output node and the comparator inputs carry charge from one slot to the next. A model that only integrates current over C was 26 to 51% off the transistors.
     - serious
     - Those nodes stay under 10% of an integrator, steering is break-before-make, and the model's integrator carries the fitted charge.
     - ``model`` agreement, ``chain`` at 20 mV
     - no (model not built)
   * - R8
     - The kit's slow flip-flop takes about 0.55 ns of the 0.76 ns derated cycle, so a vote counter could not meet setup.
     - serious
     - DOUT is registered as it arrives, votes shift into a register, the steps run on a one-hot ring, and no path has more than one gate.
     - ``flow`` slack, calibrator bench latency case, OpenSTA on the synthesised netlist at the slow corner
     - partly: the latency case passes (62 cycles), OpenSTA on the synthesised netlist gives -0.017 ns of setup slack at the slow Liberty before a clock tree, and the flow is not built
   * - R9
     - The mux switched 80 ps before the comparator's clock fell, while it could still be evaluating, which biased calibration toward "early".
     - moderate
     - The decoder gates the strobe with the hold window, so the comparator precharges before the mux moves, and the mux is break-before-make.
     - ``offset`` at ss_1p08V_m20C with t_d moved by ±40 ps, recorded outside CI
     - no
   * - R10
     - The TSPC always gives a rail value, so an unresolved decision matched the pattern half the time and was not counted.
     - minor
     - A decision whose comparator outputs are less than VDD/2 apart when the strobe ends counts as an error.
     - measurement test with an unresolved decision that matches the pattern
     - yes
   * - R11
     - Ramps of 0.15 mV needed about 400 decisions for each trip point, about an hour of CI for the offset rows.
     - moderate
     - A bench-side successive approximation finds each pair's trip point in about ten decisions.
     - one timed ``offset`` run, and the whole CI wall time recorded
     - yes
   * - R12
     - The calibrator's flip-flops take about 1.5 mW at 1.25 GHz, not 0.6 mW.
     - minor
     - A kit clock gate stops the calibrator once DONE rises.
     - ``power`` prints the power during and after calibration
     - yes
   * - R13
     - An offset bench that sets the integrators through a resistor carries no Gm DC current, so capacitor mismatch times droop never shows.
     - moderate
     - The offset bench drives the Gm port with its DC current and a per-slot difference through the Gm's output impedance.
     - ``offset``
     - yes
   * - S1
     - The replica subtraction removes about 600 µA from 600 µA and must leave the output mirror's 14 µA right to 2.5 µA, about 0.4% matching. No bench runs it with mismatch.
     - serious
     - A slow servo compares a sense leg of the output mirror with a 27 µA reference and trims the replica path. With 16 samples at typical the mirror input holds 27.0 µA (sigma 2.95 µA), where the servo's trim moves by 48 µA per sigma.
     - the project's own row ``gm_bandwidth_mismatch``, ``gm_ac`` with 16 fixed-seed samples
     - yes
   * - S2
     - A late PH270 edge of 5 ps lengthens C1's window and shortens C2's, moving the C1/C2 difference by 6.6 mV while C3/C4 stays. One shared code can't trim both.
     - serious
     - Every slot boundary is now an edge of CLK, split by a latch, so the phases' skew moves no boundary (V4, V9).
     - ``offset`` with the decoder and phase inverters under mismatch (16 samples at every corner), ``decoder`` with the phases moved by ±50 ps
     - yes
   * - S3
     - The 20 mV row ran on the schematic core, so wiring that adds charge at the Gm output or unbalances the comparator would not show.
     - serious
     - Once the core is drawn, its extracted netlist replaces the schematic in every bench of the configuration, so ``errors_20mv`` comes from the extracted core. Until then the row stays pending.
     - ``chain`` on the extracted core
     - no (core not drawn)

Review of the first cut
-----------------------

The first cut was read as built (netlists, benches, design notes and the ``chain`` waveforms at tt_1p20V_27C and ss_1p08V_m20C), the decoder's bench was run at both corners, and the squarer and Gm were run through ``.noise``. V1 to V3 were measured, V4 to V9 were worked by hand from the kit's Liberty and models. The last column gives the state of this repository and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 20 10

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run
     - State
   * - V1
     - At ss_1p08V_m20C the early integrators' reset lasted 135 ps because it started only once the pair's PMOS mux select had risen, so C1 and C3 began about 150 mV below C2 and C4 and the calibrator ran to code -31.
     - serious
     - Each reset is decoded on its own, runs from the release of its pair until 60 to 80 ps before its capacitor's slot, and settles to within 1 mV of VDD at the slow corner with wcs capacitors.
     - the project's own row ``decoder_reset_settling`` at every corner, ``chain`` prints each integrator's start voltage where its gate opens
     - fixed: every reset settles to VDD at every corner in ``decoder``; the chain's start voltages are printed from the CI run
   * - V2
     - At typical the 20 mV pattern left about ±1.2 mV of difference at the decision, because the Gm's current gain was x12, the comparator inputs carried 38 fF and the burst tail spilled into the next slot.
     - serious
     - The decision difference at 20 mV is budgeted and printed. ``gm_ac`` measures the lag at which an isolated burst leaves the largest difference, and the windows sit 300 ps behind the bursts, where every corner keeps at least 94% of it.
     - ``chain`` prints the smallest correct-signed difference at 20 mV, ``gm_ac`` prints the difference of an isolated burst
     - partly: with the third squarer an isolated 20 mV burst leaves 6.0 to 13.6 mV (``gm_ac``) and the chain on the schematic core made 0 errors at 20 mV at typical; on the extracted core the comparator does not follow its input (pending ``sensitivity_extracted``)
   * - V3
     - ``.noise`` of the squarer and Gm, weighted by the difference of two 400 ps windows, gave 11 to 17 mV rms against at most 6 mV of signal at 20 mV, a decision signal-to-noise ratio below 0.5.
     - serious
     - The ratio is a design figure with the project's own row (at least 1.0 at every corner). The followers run at three times their current with a filtered gate line, and the replica's output is filtered.
     - ``gm_ac`` prints ``decision_snr`` at every corner, row ``decision_snr``
     - partly: 1.06, 1.27 and 1.10 at tt, ss_1p08V_m20C and ff_1p32V_m20C, 0.84 at ss_1p08V_85C (pending ``decision_snr``, three attempts recorded)
   * - V4
     - CLK's complement from an inverter makes the early-to-late gap 31 to 61 ps and adds 18 to 31 mV of common offset.
     - serious
     - CLK and its complement come from a matched splitter.
     - the project's own rows ``decoder_splitter_skew`` and ``decoder_steering_gap`` at every corner
     - fixed: 0.5 to 1.7 ps at the four corners, 6.3 ps at ff, 1.08 V, 85 °C (``runs/crossings.md``)
   * - V5
     - With the boundaries on CLK, the strobe rose before the late capacitor's gate had closed.
     - serious
     - The strobe starts from a delayed copy of CLK after the last gate has closed.
     - the project's own row ``decoder_event_order`` at every corner, ``decoder`` prints the strobe delay
     - partly: the order holds at every corner, but the strobe comes 42 to 84 ps after the gate closes and is too short for the comparator at 1.08 V (pending)
   * - V6
     - At the smallest LSB the trim's full scale did not cover the systematic offset, four sigma of mismatch and the timing terms.
     - serious
     - LSB between 0.9 and 1.5 mV and systematic offset within ±5 mV at every corner, and the timing terms shrunk at their source.
     - ``offset`` with 16 samples at every corner prints the held code, ``trim_sweep`` prints the LSB and the systematic offset
     - open: the first cut's trim is kept, its LSB spreads beyond the window (pending ``comparator_trim``)
   * - V7
     - The ``power`` bench simulated the whole calibration in kit cells, 44 minutes of CPU.
     - serious
     - The kit-cell calibrator starts with its code held and its clocks stopped, and a separate short run gives the power while calibrating.
     - ``power``, the CPU table in the README
     - fixed: ``power`` starts the calibrator held, and the chain, fast and power decks restore ngspice's truncation tolerance and integrate with trap at 10 ps; the CI run's length is set by the offset bench's 64 samples on the extracted core (pending ``ci_time``)
   * - V8
     - In the hold slot C1 rose by 64 mV while C2 integrated, by charge sharing with comparator inputs left high by the precharge and the equaliser.
     - moderate
     - The pair stays joined to the comparator while it resets, so the comparator inputs return to VDD with it before the next pair is joined.
     - ``offset`` prints each pair's trip point, ``chain`` at 20 mV
     - partly: the inputs return to VDD with the outgoing pair; on the drawn core INE and INL carry 21.6 fF of wiring each, matched within 0.1 fF, and the pairs' integrators differ by 1 to 3 mV at the strobe once the Gm output is guarded against the select lines (design notes)
   * - V9
     - With the phases 50 ps early, C2's reset was still on when the mux joined it.
     - moderate
     - Every reset ends 60 to 80 ps before its slot, on the split clock.
     - ``decoder`` and ``offset`` with the phases moved by ±50 ps against CLK, recorded outside CI
     - fixed in ``decoder`` (boundaries move at most 2 ps with ±50 ps of skew); ``offset`` at ss_1p08V_m20C with ±50 ps is recorded in ``runs/crossings.md`` and misses there for the comparator's speed
   * - V10
     - RST_N released soon after power-up calibrates against the Gm's start-up DC.
     - serious
     - The datasheet gives RST_N's least low time.
     - ``fvf_loop`` start-up time
     - yes

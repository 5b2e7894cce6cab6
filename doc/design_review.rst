Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. They worked cases through it by reading and arithmetic, with small behavioural loops where a number needed one, and ran no circuit simulation. A second review of the plan, by reading alone, added cases S1 to S4. The first-cut design departs from the plan in the delay line, the input buffer and the combiner, so it was reviewed again (cases C1 to C7) by a reviewer who had no part in it, given the specification, the plan and a list of the changes, who read the netlists and ran short ngspice decks of its own against them. The change of the delay line's gain control and offset loops (R13 and R16) was reviewed by a reviewer who had no part in it, given the specification, the plan and the change, who ran short decks built with the bench's own functions at the corners and at the ends of the specification's ranges (cases D1 to D6). The table gives each failing case, its severity, the fix taken into the design, and the test or run that covers it. A run marked pending is on the pending list of the sign-off configuration and is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Lock judged on a code window of four steps over 256 words never declares lock at 100 ppm (the code ramps 26 steps) or near the wrap from 63 to 0.
     - serious
     - Lock is judged on the signed vote sum (below an eighth of the transitions over 256 words) and a steady frequency integrator, with code differences taken modulo 64.
     - Logic bench cases prbs_m100ppm, prbs_0ppm, prbs_p100ppm and prbs_wrap (a launch that balances the votes between codes 63 and 0, passing only if the code steps across the wrap with the CDR locked), each printing its lock time (rows logic_bench and logic_cases), and model.lock_us from the three ppm cases at every corner (row lock_time). The CDR lock rule is tested on its own in the RTL tests (test_logic_rtl.py).
   * - R2
     - With no signal or a stuck line no votes are cast, the CDR reads as locked, the taps run to a rail on offset alone and lock is declared in about 5 µs.
     - serious
     - Lane lock also needs transitions in every word on average, modulus hits on 10% to 90% of samples and no tap at ±15, with cause codes for no signal and tap at a rail.
     - Logic bench cases zero_input and stuck_line (cause 1, no signal) and noise_alone (cause 5, closed eye, since the inner-eye check of R19; cause 3 under the earlier rule on tap 0's sign; at ss a listed miss, because there it ended with cause 4 in the ``.ci/run`` of commit dad5bc4, the taps reaching a rail first, and with cause 5 in that of commit e6dfc4c), each passing only if the lane fails with that cause, never locks and keeps its taps frozen after the failure, and modulus_zero (cause 3) and modulus_full (cause 4). The bench found two more faults of this kind, recorded in the design failures: a CDR window of two cancelling votes passed the lock rule, and noise on the line met every lock rule. A CDR window now needs a transition per word, and tap 0's sign must agree with the data decision on all but 64 of 2048 samples.
   * - R3
     - The trim sets gain as well as delay, and with fixed tails ten stages turn a 5% gain error into 0.60 per section at 110 °C.
     - serious
     - First a servo per section held its DC gain at one through a replica. It was removed (R13), and each section's degeneration is set per corner by a gain code of its own, so the trim changes the load capacitors alone.
     - The delay bench prints each section's DC gain and delay at every corner (rows section_gain_1 to section_gain_3 of the project's configuration). In the ``.ci/run`` of commit e6dfc4c (2026-12-24, schematic) sections 1, 2 and 3 read 1.007, 0.986 and 0.962 at tt, 1.001, 1.001 and 0.985 at ss, and 0.986, 0.992 and 0.965 at ff, and the same run's delay_mismatch bench reads 0.8996 to 1.063 over the temperature and supply ends and the passive dies (row section_gain_range_low, open at ff with 0.8996).
   * - R4
     - Long runs of ±0.19 V at x0 compress ten unity-gain stages, so the long-run level with codes (15, −10) is 50% high and the superposed-pulse model misses it.
     - serious
     - The input buffer's DC gain is −16 dB, so long runs at x0 stay within ±60 mV, and each section compresses by 1 dB only above ±90 mV.
     - The frontend bench prints the long-run level at x0 through the channel (row long_run: 52.87, 62.08 and 47.02 mV at tt, ss and ff, open at ss), and the delay bench a section's 1 dB compression input (row section_compression: 98.42, 112.65 and 90.48 mV at tt, ss and ff, against 145.7, 128.4 and 139.7 mV in the delay bench runs of 2026-12-22), both in the ``.ci/run`` of commit e6dfc4c (2026-12-24, schematic). The delay_path bench sends a PRBS7 period from the bench transmitter through the channel and input buffer into the line on the die's codes, with the combiner at the strongest code, and sweeps the sections' levels as the delay bench does. Row section_headroom takes the lowest section's 1 dB compression input over x0's peak on those bits: 112.65 mV over 62.03 mV, 1.82, at ss (98.42 over 53.33 mV, 1.85, at tt and 90.48 over 44.89 mV, 2.02, at ff, section 1 lowest everywhere). The same sweep is the delay bench's, so section 1's 1 dB points now lie well below that bench's runs of 2026-12-22, and at ff within 0.5 mV of section_compression's 90 mV. They fell with the line's constant-gm core and its 112-fin pairs, which lowered the sections' largest output (design failures). Row line_error is the literal comparison of x3 at the centres of the 127 bits with x0 delayed by the line's own delay (194.0 ps at ss) at unity gain. It misses with 81.19% of x0's peak at ss (90.44% at tt, 87.87% at ff), because the line's dispersion low-passes short bits, and is listed as open (design failures). The figures are from the delay_path runs of commit e9464bf on the schematic, 2026-12-23. Row line_compression holds the path's linearity, which is what the superposed-pulse model assumes. The bench runs the same deck again with the transmitter at a quarter of its swing and compares x3 with four times x3 of that run at the same bits, in percent of x3's peak (52.52 mV at ss). It misses with 8.88% at ss (9.39% at tt, 8.30% at ff, runs of the delay_path bench of commit b058433 on the schematic, 2026-12-23), at the bits where x0 is largest, and is listed as open (design failures). x0 alone reads 6.33% on the same comparison at ss, at short bits. The rows are held at ss only. Off the locked corners the headroom falls below 1.5 on the ss die at −10 °C and on the ff and tt dies with the passives at 1.15 (1.26 at worst), and line_compression misses at seven of the eight block crossings (17.93% at worst on the ff die with the passives at 1.15, Crossed corners, on the pending list).
   * - R5
     - Stepping the interpolator from 15 to 16 flips the quadrant and 15 units at once, a half period shrinks to about 33 ps and the dividers can slip a word.
     - serious
     - Boundary-switched encoding in both interpolators, a separate edge encoder at code + 16, all control lines retimed in one flop bank, one step per update.
     - The pi bench prints the phase and edge-minus-data delay at every code. The RTL tests compare both encoders with the model's at all 64 codes, with the edge code at data + 16, and check one step per update across the wrap from 63 to 0. The pi_boundary bench steps the data interpolator, with its converter and the first divider in the lane's load, across every quadrant boundary both ways with 0, 10, 20 and 30 ps between the changing lines, and rows pi_boundary_edges (no divider edge missed or added) and pi_boundary_pulse (narrowest pulse at the converter and divider inputs at least 27.5 ps, from the div2_pulse sweep at ss) hold it at ss and ff.
   * - R6
     - A proportional step of one interpolator step with four words of latency dithers about 11 steps (0.35 UI) and leaves 0.10 UI of margin before duty-cycle skew.
     - serious
     - Fractional phase accumulator with a proportional step of 1/8, the same latency in RTL and model, and a duty and quadrature line in the timing budget.
     - LATENCY is one parameter of lane_logic. The RTL tests measure the loop latency in simulation at LATENCY 3, 4 and 6, and the logic bench reads the parameter from the simulator and prints it (logic.latency_words, model.latency_words) and each locking case's code range over its last 256 words. The model bench forms model.timing_margin_ui (row timing_margin) from the sampling positions of every word the RTL drove after lock at −100, 0 and +100 ppm, so the loop's dither, the interpolator's steps and the odd slicer's skew are in the bathtub, and prints the spread of those positions per case.
   * - R7
     - A 12 GHz combiner pole costs 1.6 dB at 8 GHz and takes the strongest code (15, −10) to about 10.9 dB of boost.
     - serious
     - Combiner bandwidth above 20 GHz with 4.8 mA, and the strongest code is (15, −12, 0, 0). The first cut reaches 16.3 GHz at tt after junction areas were added (see the design failures).
     - The ffe bench prints the boost at the strongest code and at both ends of the delay trim (rows boost and boost_flat). In the ``.ci/run`` of commit e6dfc4c (2026-12-24, schematic) the strongest code gives 14.71, 15.12 and 13.78 dB at tt, ss and ff, and the flattest −0.47, −0.36 and −0.54 dB. The comb_stability bench shows that the combiner's negative-capacitance pair neither peaks nor latches y on the fast die at −10 °C (rows comb_hysteresis, 0.020 mV, and comb_monotonic, in the same run).
   * - R8
     - Modulus comparators strobed about 1 UI after the data slicer read y near the crossing, which drives every tap to +15.
     - serious
     - The modulus comparators are strobed from the data slicers' clock net through an enable retimed on the opposite phase, with a matching dummy gate in the slicer clock path, and each tap-sign comparator sits behind an isolation stage matched to the tap-to-y delay.
     - The dummy gate is in both clock paths. The cmp bench prints the skew between the comparator strobe and dck_p in the lane's load at every corner (row strobe_skew) and the isolation stage's latency against the tap-to-s latency, which the model bench measures again and hands to the model's comparators. ``make strobe`` runs the logic on the model at 0 ppm with the strobe and with the tap-sign comparators late by 0 to 80 ps (tools/strobe_lag.py). The lane bench compares every transistor comparator sample with s and the taps at its strobe (row comparator_check).
   * - R9
     - A 10 ns coupling time constant gives PRBS31 baseline wander of 0.34 to 0.45 of the settled level, which PRBS7 hides.
     - serious
     - 500 kΩ bias resistors (0.32 MHz corner), a wander line in both budgets, pulse responses with the coupling tail to at least 1100 UI and a statistical eye on the data's run lengths.
     - The frontend bench prints the droop across 31 equal bits on transistors (row coupling_droop), and the model and lane benches take each pulse's tail from an AC run to 1152 UI. The model bench's statistical eye carries the tails past 1152 UI as one pole each and prints the worst case's margin again with the pulse cut 64 UI after the sampled bit (model.timing_margin_short_pulse_ui, model.wander_margin_change_ui).
   * - R10
     - A snapshot of the interpolator code from a loop that rotates every 1.25 µs at 100 ppm makes the deck sample at an arbitrary phase.
     - serious
     - The deck's code comes from a 0 ppm model run with the deck's own stimulus timing.
     - The lane bench prints the balance of the edge votes over the checked bits (row vote_balance, met at ff and open at tt and ss, see the design failures).
   * - R11
     - With 16 fins a side a slicer has a 13% to 59% chance that one of 30 seeds sees more than 20 mV of offset.
     - moderate
     - Slicer input pairs of 32 fins a side.
     - The slicer bench over 30 seeds at ss (rows slicer_resolve, slicer_wrong, slicer_seeds, slicer_sigma). ``make crossed-blocks`` ran the same bench at eight crossings of the ranges (commit e06feb0, 2026-12-23, schematic), where every row was met, and a slicer with one input device at half its fins is a planted fault that slicer_wrong catches.
   * - R12
     - Found by running the landed delay and ffe benches at crossed corners. With the passives at −15% (ss or ff transistors, 0.665 V, 110 °C) every trim code left the sections at 41 to 56 ps, and with the passives at +15% on ff transistors (0.735 V, −10 °C) code 1 jumped to 73 to 77 ps and from code 3 the cross-coupled trim pair latched the stages.
     - serious
     - The trim switches binary load capacitors, which draw no current and cannot latch a stage, and leave the DC gain alone. Loads of 600 Ω keep the gain in range at ss, 110 °C with the passives at −15%, where the gain code is found at the crossing (R13).
     - The delay bench sweeps every code at the corner it runs and fails on a latched section. ``make crossed`` runs the delay and ffe benches at eight crossings, recorded in the crossed corners document (every crossing reaches 62.5 ps ±10% on some code, none latches, and ff with the passives at +15% reads a 60 mV section gain of 1.043 to 1.066, above 1.05).
   * - R13
     - Found at the third review from a mismatch run of the project's own. The section's replica gain servo sensed about 10 mV of step per unit of stage gain, so its error amplifier's offset became gain error (section gains of 0.065 to 19 over seeds 1 to 5 at tt), and even an offset-free replica loop holds the replica and not the section, whose error is then the section-to-replica mismatch.
     - serious
     - No gain loop. Each stage's degeneration is 784 Ω in parallel with five binary units of 69 kΩ, each split around its switch, and each section has a 5-bit gain code of its own on lane ports gain1_0 to gain3_4, loaded with the trims from the per-corner table through the logic's GAIN register (15 at tt, 23 at ss, 16 at ff). A code step is about 2.4% of section gain at tt. The section gain's sigma over the line's own mismatch is about 1.8%.
     - The delay_mismatch bench over seeds 1 to 10 at every corner (rows section_gain_mismatch_low and section_gain_mismatch_high, 0.976 to 1.042 over the three corners in the ``.ci/run`` of commit b57e054), the delay bench on the die without mismatch (rows section_gain_1 to section_gain_3), ``delay.py gains`` for the table, and the RTL tests and logic bench for the register and lines. With the bias cell mismatched as well the gains spread 0.78 to 1.32, because every tail follows the bias cell's 5-fin reference (rows section_gain_bias_low and section_gain_bias_high, pending, see the design failures). Pending: the transistor lane on two mismatched dies.
   * - R14
     - Found at the third review by running the logic on the model with comparator offsets. With the high comparator at R + vh and the low one at −R + vl, every sample with \|s\| between R − vl and R + vh gives the same error sign, so a tap-sign offset turns into a steady tap drift that nothing opposes. About half of ten drawn dies ended on tap sets far from the offset-free one, and with every offset at 3σ in one direction a tap ran to its rail or the lane locked with hundreds of PRBS31 errors. The lock rule on the modulus hits passes in that state, because one comparator fires on half the samples and the other on none.
     - serious
     - The model's comparators carry offsets of their own (hi and lo at s, each tap sign with its isolation stage and the tap's own DC offset, referred to the tap's part of s through the gain from x_k to s that the pulse run measures). The tap-sign comparators' inputs swap on alternate strobes ahead of the isolation stages, and the gearbox undoes the swap with cma_chop. Lane lock needs the modulus comparators on 10% to 90% of a window together and each of them on at least 8 samples, because a data-path offset at s splits the hits unevenly (the design failures).
     - Logic bench cases die_1 to die_8 (offsets drawn from fixed seeds at the 3σ bounds of 22.5 mV for a modulus comparator, 30 mV for a tap sign at its tap and 10 mV for a tap's own DC) and die_worst_plus and die_worst_minus (hi and lo 3σ inwards with every tap sign and DC offset 3σ the same way), each expected to lock with no PRBS31 error after lock; the same dies in the model bench at ss, whose timing margin takes in every die that locked (rows offset_die_failures and timing_margin). In the ``.ci/run`` of commit 0323c33 all ten dies locked with no error at tt and at ss, and the margin at ss, dies included, was 0.187 UI. The cmp bench's rows tap_sign_offset (12.80 to 14.33 mV at 3σ at the tap), chop_residual, chop_after_strobe and chop_settling (pending at ss, 96 ps). RTL tests of the chop undo and of the hit rule at its boundaries.
   * - R15
     - Found at the third review. Tap 0 settles where the two modulus comparators fire equally often, so the median of \|s\| moves with (vh − vl)/2, and at 3σ in the worst direction with the modulus comparators' offsets of the first cut (71 to 80 mV at 3σ) the combiner eye at ss falls below 60 mVppd.
     - serious
     - cmp_mod is sized for a 3σ offset of its own below 22.5 mV, a third of R/2 at the reset code (row modulus_offset of the cmp bench), and the model draws at that bound.
     - Row modulus_offset (21.83 to 21.96 mV at 3σ over 30 seeds), row offset_die_eye, the least eye height at y over the comparator-offset dies that locked in the model bench at ss (102.1 mVppd), and the dies' eyes at tt printed by the logic bench (76.3 mVppd least), all in the ``.ci/run`` of commit 0323c33. Row tap0_headroom (tap 0 at 12 or less) is pending at ss with 13.
   * - R16
     - Found by the reviewer of the third review (case C5 again). Each section's offset loop settled its output at its own 4-fin sense pair's offset, with a loop gain near one, which put 25 to 30 mV (3σ) on x1 to x3 and takes x3's 80 mV long run past the 90 mV compression point.
     - moderate
     - The loop senses x_k through 500 kΩ into a 512-fin pair, with a second resistor-loaded stage, a 2 MΩ and 4.1 pF filter and the auxiliary pair (loop gain 6.7 to 9.8), and the closed-loop corner is 101 kHz at tt, 54 kHz at ss and 141 kHz at ff on the die without mismatch. The power-up run carries its settling (3.1 to 6.5 µs at tt and 4.2 to 7.7 µs at ss, seed 1) into the lock time.
     - The delay_mismatch bench over seeds 1 to 10 at every corner (row section_offset_mismatch, 6.4, 6.3 and 7.1 mV at tt, ss and ff in the ``.ci/run`` of commit b57e054, and rows offset_loop_corner_low and offset_loop_corner_high, pending at ss and ff), and the powerup bench (row powerup_time).
   * - R17
     - Found at the third review. The lane deck took the interpolator code that the logic ended on, a snapshot of a loop that dithers by about 2.9 steps peak to peak, while a noiseless vote balance is a staircase in phase (one step of 1.95 ps moves it by about 40 points at tt). The lane read −59.4% at tt, about 1.3 steps off, and the model −45.5% at that code on PRBS31.
     - moderate
     - The logic bench records the CDR's phase accumulator every word. The deck takes the two codes either side of the code the loop applied on average over the last 2048 words at 0 ppm (the accumulator's circular mean less half a step), and of those the one whose noiseless edge votes on the model lie nearer balance. The lane bench finds the edge slicers' decision delay after eck's crossings from its own waveforms and prints the median zero crossing of s less that instant over the checked transitions, beside the model's figure on the same bits, with the delay against the model's aperture, eck's crossings against the model's phase table and the crossings of s against the model's.
     - The lane bench at every corner (row vote_balance, open with −14.06% at tt, +28.12% at ss and +37.50% at ff in schematic runs of one corner each, where the lane's own s leaves no code within 10% at tt and ff, see the design failures), and row edge_phase_agreement (the lane's median edge phase error less the model's, within one interpolator step of 1.95 ps at every corner), with lane.edge_phase_error_ps, lane.model_edge_phase_error_ps, lane.model_bits_vote_balance_pct, lane.edge_decision_delay_ps, lane.s_crossing_offset_ps and lane.eck_p_table_error_ps beside it. The circular mean and the edge timing have known-answer tests.
   * - R18
     - Found at the fourth review. With per-corner codes and tails from a fixed current, a section's gain followed the temperature, the supply and the passives of a die (0.39 to 1.96 on the corners' codes). A tt die at 110 °C and with the passives 15% low still trained, but an ss die with the passives 15% low and an ff die at 110 °C and 0.665 V failed every ppm case with a tap at its rail, and an ff die with the passives 15% high locked with 267 to 504 PRBS31 errors after lock.
     - serious
     - Both codes are a die's trims, found at the corner's temperature and supply. The trim table holds the three locked corners and the four dies whose passives differ from their corner's, and every bench takes the entry of the die it simulates. The delay_mismatch bench finds each mismatch seed's gain codes by a bisection inside one ngspice run. The line's tails come from a constant-gm core (dly_bias: a beta multiplier of the loads' resistor type with an error amplifier on its drains, a start-up device and a replica that holds the tails' diode at a stage's tail voltage), and the stages' pairs and tails grew to 112 fins. The codes found on the schematic are 16/15/15, 19 and 13 at tt, ss and ff, and 19, 13, 25 and 9 on the passive dies. The interpolator and the lane-load clock decks now start their latches, dividers and converters in a defined state, because their operating point at −10 °C fell on the unstable middle of a latch.
     - The delay_mismatch bench at every corner: rows section_gain_range_low and section_gain_range_high (each section on the die's codes at −10 °C, 110 °C, 0.665 V and 0.735 V, and the other passive dies on their own codes), section_delay_range_low and section_delay_range_high, section_gain_bias_low, section_gain_bias_high and section_gain_bias_codes (seeds 1 to 10 with the bias mismatched on their found codes). The dly_bias bench (rows line_bias_settling and line_bias_started) starts the core from zero at −10 and 110 °C. Row pi_inl_cold runs the interpolator on an ss die at −10 °C. ``make crossed`` runs the model bench at ten crossings on each die's codes (the crossed corners document).
   * - R19
     - Found with R18. On an ff die with the passives 15% high the sequencer declared lock while the data carried hundreds of PRBS31 errors, because every lock rule holds on a half-closed eye, and the host takes lock as valid data.
     - serious
     - Before lock the sequencer freezes the taps, sets the modulus level to half its code, skips 16 samples and counts the samples of the next 1024 on which neither modulus comparator fires. More than the allowed count (register INNER_EYE, 64 at reset) fails the lane with cause 5 (closed eye). Each modulus comparator's own 3σ offset stays below a third of R/2 (R15).
     - Logic bench case closed_eye (a reflection 8 UI after each pulse at half its size, which the taps cannot reach and which locked with PRBS31 errors under the old rules), which must fail with cause 5 and frozen taps; cases modulus_common_plus, modulus_common_minus, modulus_hi_plus, modulus_hi_minus, modulus_lo_plus and modulus_lo_minus, each locking with no PRBS31 error (all passed in the ``.ci/run`` of commit 0323c33, and noise alone now fails in the same check with cause 5); RTL tests of the check at its boundary. The ff die with the passives 15% high ran in ``make crossed`` of commit 9095f17: the −100 ppm case failed with cause 5, but the 0 and +100 ppm cases locked with 3 and 12 PRBS31 errors after lock, so the check does not yet keep that die from a lock with errors (the crossed corners document, open items).
   * - R20
     - Found at the fourth review. comb_load's fixed sources covered about 20 code units, above which y fell (384 mV against 537 mV on a tt die at 110 °C, taps (13, −7, 9, −9)), and the lane's eye at y read 71.0 mVppd against the model's 120.3, because the model sums each tap's pulse measured alone.
     - serious
     - The load's booster moves the sources' reference instead of driving y, so y's common mode holds within about 50 mV up to a code sum of 60. Its gain does not hold (tap 0 at 0.35 of its gain alone at 60 units), so the logic bounds the sum of the taps' code magnitudes at 27, the strongest code's sum (register SUM_LIMIT), holds any move that would pass it and flags it in STATUS. The model bench checks its sum of single-tap pulses against the combiner at the codes the logic found.
     - The ffe bench at every corner: rows comb_cm_hold, comb_gain_hold, superposition_strongest and superposition_largest at the code sets at the limit; the model bench: rows model_superposition and code_sum_bound (no ppm case in which the limit held a move), and the logic bench row code_sum_bound_logic. ``make crossed`` runs the lane bench on transistors at a tt die at 110 °C and at the crossing with the largest code sum (the crossed corners document). ``make booster-mismatch`` runs the load at the limit over mismatch seeds 1 to 10 at tt and ss (bench comb_booster_mismatch, outside CI). On commit 625b874 (2026-12-23, schematic) tap 0's gain at the limit over its gain alone read 0.836 to 1.251 at tt and 0.779 to 1.104 at ss, and y's common mode fell by up to 74.1 mV at tt and 70.1 mV at ss at the limit, outside the bars of comb_gain_hold and comb_cm_hold, because the depth of that fall carries the offsets of the sink servo and the booster (open items, design failures). The comb_stability bench holds the load's negative-capacitance pair to no hysteresis and a monotonic y at ff (rows comb_hysteresis and comb_monotonic).
   * - S1
     - Combiner and gain-stage offsets lie outside every offset loop and add about 104 mV (3σ) at the slicer against a 125 mV half-eye.
     - serious
     - An offset loop from the slicer input back to the combiner output, with two amplifier stages (loop gain about 27) and its corner at 63 kHz at tt, below the coupling corner.
     - The ffe bench prints the 3σ offset at the slicer input over 10 seeds with and without the loop (row path_offset). Pending: data-path offset in the model and a lane run with mismatch seeds. The powerup bench at ss on mismatch seeds 1 to 10 (seed 1 in CI, the others from ``make powerup-seeds``, commit 625b874, 2026-12-23, schematic), with the gain stage's offset-loop tails mismatched with the rest, settled in 11.91 to 21.69 µs against 25 (17.23 on seed 1). The gain stage's loop settled in 5.2 to 18.4 µs and left s within 8.6 mV of balance, with its filter at most 35.8 mV off balance, and a section's offset filter was last on seven of the ten seeds.
   * - S2
     - Delay-line noise is missing from the voltage budget and takes the timing margin below 0.15 UI.
     - serious
     - Delay stages with 56-fin pairs at about 4.5 µA a fin and five stages a section in place of ten, which puts 1.53 mV rms of noise on x1 at tt, 1.35 at ss and 1.68 at ff with the combiner as load.
     - The delay bench prints x1's integrated noise from a .noise run (row delay_noise). Its limit of 1.85 mV rms is the share of the voltage budget's 34 mVppd spare at Q = 7.03, with a gain of about 1.3 from x1 to y. Pending: a noise line in the model's voltage and timing budgets.
   * - S3
     - Ten unity-gain CML stages compress long runs to about half, so tap 1 cannot cancel them.
     - serious
     - Degenerated delay pairs whose degeneration, not the tail current, sets the gain, first through a servo-driven triode device and now through switched resistors (R13).
     - The delay bench prints the section gain at ±60 mV against small signal (row section_large_signal, 0.981, 0.974 and 0.979 at tt, ss and ff in the delay bench runs of 2026-12-22 with the gain codes).
   * - S4
     - No bench reads the transistor comparators that blind adaptation depends on, so a wrong retiming or a swapped tap sign would pass every row.
     - serious
     - The lane bench compares every valid comparator sample with the signs computed from y, R and the delayed tap waveforms at that strobe, and fails on a clear mismatch.
     - Pending: the comparators (cmp_iso, cmp_mod, cmp_sign, mod_dac) are not built yet.
   * - C1
     - The delay-line gain servo senses about 10 mV per unit of stage-gain error, so an offset of 1 mV in its error amplifier sets a section's gain to 1.60 or 0.64, and one of 10 mV runs the control to a rail (gain 24 or 0.20).
     - serious
     - The servo was removed (R13), and each section's gain is set per corner by a code.
     - The delay_mismatch bench over seeds 1 to 10 at every corner (see R13).
   * - C2
     - The delay bench loaded x0 to x3 with light gate replicas. Loaded by the combiner's taps, whose input capacitance depends on the code, the sections measured 73 to 79 ps at tt and 72 to 75 ps at ss on the fastest trim, against 68.75 ps.
     - serious
     - Open. The delay bench now drives the line into the real combiner and gain stage at the strongest code (15, −12, 0, 0) and at the codes adaptation reached at tt (7, −3, 3, −2). With the corner trims of the first cut the sections measure 71 to 79 ps at tt, 70 to 78 ps at ss and 63 to 73 ps at ff, and section 1 is the slowest everywhere, so the trim needs rework.
     - Rows delay_short and delay_long, which stay on the pending list.
   * - C3
     - The combiner's common-mode and booster servos run out of range above about 20 code units, so y falls 38 mV at the adapted ss codes and to 0.18 V with every tap at 15, where raising the codes lowers the output and reverses the constant-modulus amplitude control.
     - moderate
     - The load's booster moves the sources' reference, so y's common mode holds within about 50 mV up to a code sum of 60, and the logic bounds the code sum at 27 (R20).
     - The ffe bench at every corner (row comb_cm_hold, 44.5, 40.4 and 46.9 mV at tt, ss and ff in the ``.ci/run`` of commit 9095f17).
   * - C4
     - Kickback through the tap gates and the code-dependent input load make the combined response differ from the sum of single-tap pulses by −16% to +16% across corners at (15, −12, 0, 0).
     - moderate
     - The ffe bench compares the combiner at a code set with the sum of its taps alone, and the model bench does the same at the codes the logic found (R20).
     - Rows superposition_strongest and superposition_largest (14.3 to 19.3% over the corners) and model_superposition (9.9 to 18.4%) in the ``.ci/run`` of commit 9095f17, and the lane bench's model agreement (row model_agreement, 0.26 to 2.87%).
   * - C5
     - The section offset loop drives x1 to its own 4-fin amplifier's offset, about 15 mV σ, where the stage pairs alone would leave 8.5 mV, and at ss 3σ of it plus the 62 mV long run exceeds the section's 85 mV compression point.
     - moderate
     - A 512-fin sense pair behind 500 kΩ with two resistor-loaded stages (R16).
     - The delay_mismatch bench over seeds 1 to 10 at every corner (row section_offset_mismatch, see R16).
   * - C6
     - The gain stage's offset loop has a 9.9 µs time constant at ss and section 1's coupling 5.3 µs, which take about 17 µs to settle where the lock-time budget allows 1 µs for bias and loops, so the budget becomes about 47 µs against 40.
     - moderate
     - None yet. A fast-settle mode at reset, or the settling carried in the lock-time budget and the model.
     - model.lock_us runs from reset release with the analog loops already settled, and says so in its output. Pending: a power-up run whose settling time the sequencer waits for or the model adds.
   * - C7
     - The whole-lane transient costs about 5.4 CPU s a UI, so about 400 UI take about 37 minutes at one corner, twice the CI aim.
     - moderate
     - The lane transient's sources are behavioural PWL sources, which set no breakpoints, each holding its last level, on KLU at a 4 ps step limit (3 ps, then 2 ps, only after an abort), and the clock offsets of the model are simulated the same way. The block measurements, the Icarus cases and the power-up run side by side, and every ngspice run outside the lane bench is niced behind the lane transients. The delay bench's every-code sweep moved to ``make trims``, the jitter-tolerance search starts at the stretch amplitude, and the power-up fault aims at the powerup bench instead of the model bench, while the fault on the model's lock time reruns the model bench alone at the three corners. The interpolator sweep, the comparator searches, the delay decks, the tap transconductance run, the budget runs and the logic cases' harness were made cheaper with their figures checked old against new (design failures and commit messages). In the ``.ci/run`` of commit 5255509 the lane transient took 11 CPU minutes at tt for 403 UI (1.6 CPU s a UI), and the whole run 34 minutes on the wall and 217 CPU minutes.
     - Every bench writes its wall and CPU time to its log, .ci/run prints its own at its end, and the README gives the table of a whole run.
   * - D1
     - With the committed gain code a section's gain follows the temperature and the supply within a corner: 1.185 at tt and −10 °C, 0.687 at tt and 110 °C, 1.865 on an ss die at −10 °C and 0.573 on an ff die at 110 °C, and 1.063 and 0.976 at tt at 0.665 and 0.735 V. Even the best end code leaves ss at −10 °C at 1.181 and ff at 110 °C at 0.772, and at tt and −10 °C a 60 mV run at x0 gives 89.7 mV at x3.
     - serious
     - A constant-gm core for the line's tails (R18), with the codes as a die's trims. On each corner's codes the sections hold 0.928 to 1.026 at tt, 0.997 to 1.063 at ss and 0.8996 to 1.009 at ff over −10 °C, 110 °C, 0.665 V, 0.735 V and the other passive dies on their own codes; only ff at 110 °C misses, by 0.0004, because the pairs' output conductance rises with heat and the core does not follow it.
     - The delay_mismatch bench at every corner (rows section_gain_range_low, pending with 0.8996 at ff, and section_gain_range_high, met, in the ``.ci/run`` of commit 9095f17).
   * - D2
     - With the passives at ±15% against the transistors the committed codes give 0.659 and 1.482 at tt, 0.389 on an ss die with the passives at 0.85 and 1.968 on an ff die at 1.15, because the gain moves about 2.5 times any relative change of gm·R a section. No code brings ss at 0.85 (0.439 at code 31) or ff at 1.15 (1.229 at code 0) back into 0.90 to 1.10.
     - serious
     - Closed by R18: each passive die has codes of its own (19 and 13 at tt with the passives at 0.85 and 1.15, 25 at ss with 0.85, 9 at ff with 1.15), and the sections read 0.993 to 1.009 on them.
     - The delay_mismatch bench at every corner, which runs the corner's other passive dies on their own codes (rows section_gain_range_low and section_gain_range_high, ``.ci/run`` of commit 9095f17), and ``make trims`` and ``make gains`` on the four dies.
   * - D3
     - Under mismatch the offset loops' corner falls below 50 kHz at ss and ff (36.3 kHz at ss and 41.2 kHz at ff, section 2 on seed 7), because the auxiliary pair sits up to 84 mV off balance to cancel the section's offset and its own, and its transconductance falls.
     - moderate
     - Sense and second-stage tails of eight fins over 14 kΩ, whose current no longer follows a one-fin tail's mismatch (44.6 to 59.5 kHz at ss, 41.4 to 150.0 kHz at ff). The filter's RC still spreads the nominal corner 2.4 to 1 over the corners. Open.
     - The delay_mismatch bench (rows offset_loop_corner_low and offset_loop_corner_high, pending at ss and ff).
   * - D4
     - The offset loops at the ends of the ranges: at tt and 110 °C x1 to x3 carry 8.5, 6.6 and 8.4 mV (3σ) with corners of 24.1 to 56.7 kHz, at ss with the passives at 0.85 x3 carries 10.1 mV with corners of 15.8 to 37.1 kHz (a loop gain near 1.7), and ff at 1.15 reads 228 kHz. A 16 kHz corner would take about 34 µs to settle from 30 mV. Most of it follows D1 and D2, because the loop gain scales with the section gain.
     - moderate
     - The line's gain now holds within 0.90 to 1.063 over the ranges (R18), which holds the loops' gain with it. The loops still take their bias from vbn, and the corners read 45.2 to 151.8 kHz over seeds 1 to 10 at the corners.
     - The delay_mismatch bench (rows offset_loop_corner_low and offset_loop_corner_high, pending at ss and ff in the ``.ci/run`` of commit 9095f17). The powerup bench carries the loops' settling at the corners (row powerup_time).
   * - D5
     - The bias cell's one 5-fin reference moves all three sections together, so x3 moves as the cube of the section gain, and the worst seed's 1.324 makes a 60 mV run 139 mV at x3, far past the 90 mV compression point. About 1% of current sigma would take a reference of 100 fins or more.
     - moderate
     - Closed by R18: each seed's codes come from its own search with the bias cell and the line's core mismatched, and the seeds read 0.985 to 1.014 on them with no code at a rail at every corner.
     - The delay_mismatch bench (rows section_gain_bias_low, section_gain_bias_high and section_gain_bias_codes, met at every corner in the ``.ci/run`` of commit 9095f17).
   * - D6
     - Every gain and offset-loop row ran only at the three corners with their own temperature, supply and passives, which is how D1 and D2 passed.
     - minor
     - The delay_mismatch bench also runs the die without mismatch at −10 and 110 °C, 0.665 and 0.735 V and passives of 0.85 and 1.15, one at a time, with the corner's committed codes.
     - Rows section_gain_range_low and section_gain_range_high at every corner.

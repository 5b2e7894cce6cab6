Crossed corners
===============

Resistors and capacitors spread ±15% independently of the transistors, so the delay line must meet its delay at every crossing of a transistor corner with the passives at either end of their spread. A section's RC moves by −28% to +32% over those crossings, while the transistors alone move a section's delay by about 2%.

Delay trim
----------

Each of the five stages of a section carries three binary load capacitors on each output (1.8, 3.6 and 7.2 fF, scaled by cfac), each switched to vss by an NMOS of 2, 4 or 8 fins at its trim bit. A 3.6 fF floating capacitor is the fixed part of the load, and the 600 Ω loads (scaled by rfac) set the stage pole. The pairs and their tails have 112 fins, and the tails take their gate from the line's constant-gm core (cell dly_bias), whose current follows 1/R of the loads' own resistor type, so a section's gain of about (gm·RL/(1 + gm·Rdeg/2))^5 holds over temperature and supply once the codes are set. The gain is set apart from the delay by each section's 5-bit gain code, which switches binary units of 69 kΩ across the stages' 784 Ω degeneration.

The first stage of each section carries the offset loop's pair on its outputs. Every other stage carries a cascoded bleed of the same current, with its bleed gate at vcm (at vss on the first stage), so every stage output sits at the level of the dummy half stage that sets vcm. x2 and x3 each carry 14 fF a side (scaled by cfac), about what tap 1 adds to x1 at the strongest code, so the three sections use one range of codes.

Both codes are a die's trims, found at its corner's temperature and supply, and the trim table holds the three locked corners and the four dies whose passives differ from their corner's:

.. list-table::
   :header-rows: 1

   * - Die
     - Delay trims
     - Gain codes
   * - tt
     - 3, 3, 2
     - 16, 15, 15
   * - ss (passives at 1.15)
     - 0, 0, 0
     - 19
   * - ff (passives at 0.85)
     - 6, 7, 7
     - 13
   * - tt, passives at 0.85
     - 6, 7, 7
     - 19
   * - tt, passives at 1.15
     - 0, 0, 0
     - 13
   * - ss, passives at 0.85
     - 7, 7, 7
     - 25
   * - ff, passives at 1.15
     - 0, 0, 0
     - 9

The locked corners' codes come from the delay bench and ``delay.py run_die`` on the schematic, and the passive dies' from ``make trims`` and the same search (2026-12-22). A bench takes the entry that matches its corner and its rfac and cfac, and fails where none does.

Running the crossings
---------------------

``make crossed`` runs tools/crossed.py, at most four runs at a time (``CROSSED_WORKERS``), each through ``signoff sim`` with ``--at`` setting vdd, temp, rfac and cfac and in its own folder (build/signoff/crossed_NAME_BENCH). It runs the model bench at ten crossings on each die's codes, the delay and equaliser benches at eight crossings, and then the lane bench on transistors at a tt die at 110 °C and at the model crossing with the largest code sum, and writes build/signoff/crossed.md. ``python3 tools/crossed.py --summary`` rewrites the summary from the folders without running anything.

The model crossings are a die at the other temperature end and supply on the codes it was trimmed with: the ss die at −10 °C, the ss die with the passives at 0.85 at its own conditions and at −10 °C, the ff die at 110 °C and 0.665 V, the ff die with the passives at 1.15 at its own conditions and at 110 °C and 0.665 V, the tt dies with the passives at 0.85 and 1.15, and the tt die at −10 and 110 °C.

For the delay crossings the delay bench sweeps every trim code, with the same code on all three sections and the combiner at the strongest code (15, −12, 0, 0). Each code runs 40 bits of PRBS7 with 60 mV long runs at x0 and then a latch probe, which holds x0 at +60 mV, zero, −60 mV and zero for 0.6 ns each. A section counts as latched when its output at the two zero holds differs by more than 30 mV, or when its output swing over the probe is less than half or more than twice its input swing. On the slow crossings the long codes leave x2 and x3 with too few zero crossings in 40 bits to be timed, and those codes print no delay. In CI the delay bench runs the committed codes and both ends of the trim, and ``make trims`` runs every code on each die of the table.

Results
-------

The model crossings last ran on commit 20aa758 on 2026-12-23 (``CROSSED_WORKERS=2 python3 tools/crossed.py --bench model``, schematics with estimated wire loads and the nominal wire load), after the trip search's presets, the clock-jitter deck's start at −10 °C and the gain stage's offset-loop tails had been mended. Six of the ten crossings locked in every ppm case with no PRBS31 error after lock, but only two of them, the tt die with the passives at 0.85 and the ff die with the passives at 1.15 at 110 °C and 0.665 V, printed a timing margin above the specification's 0.15 UI:

.. list-table::
   :header-rows: 1

   * - Crossing (die and conditions)
     - Result of the three ppm cases
     - Taps at 0 ppm
     - Lock time (µs) and timing margin (UI)
     - Other rows missed
   * - tt, passives at 0.85
     - locked, no PRBS31 error after lock
     - +11 −3 +2 −2
     - 20.15, 0.447
     - none
   * - tt, passives at 1.15
     - locked, no PRBS31 error after lock
     - +8 −5 +6 −4
     - 24.20, 0 (the estimated bathtub closes at 1e-12)
     - sj_tolerance (0 UIpp)
   * - tt at 110 °C
     - locked, no PRBS31 error after lock, the code-sum limit held moves in all three
     - +14 −5 +5 −3
     - 48.68, 0.454
     - lock_time, tap0_headroom (14), code_sum_bound (3)
   * - tt at −10 °C
     - locked, no PRBS31 error after lock
     - +8 −3 +4 −3
     - 21.05, 0
     - sj_tolerance (0.2 UIpp)
   * - ss at −10 °C
     - locked, no PRBS31 error after lock; three of the ten comparator-offset dies locked with 6 to 10 PRBS31 errors after lock
     - +8 −5 +5 −3
     - 23.26, not printed (a die failed)
     - offset_die_failures (3), sj_tolerance (0 UIpp), code_sum_bound (1)
   * - ss, passives at 0.85
     - failed with tap 0 at its rail (cause 4), as did every comparator-offset die
     -
     -
     - every model row
   * - ss, passives at 0.85, at −10 °C
     - locked, no PRBS31 error after lock; die_worst_plus locked with 21 PRBS31 errors after lock
     - +10 −4 +2 −2
     - 19.85, not printed (a die failed)
     - offset_die_failures (1), code_sum_bound (3)
   * - ff at 110 °C and 0.665 V
     - failed with a tap at its rail (cause 4)
     -
     -
     - every model row
   * - ff, passives at 1.15
     - −100 ppm failed with a closed eye (cause 5), 0 ppm locked with no PRBS31 error after lock, +100 ppm locked with 12 PRBS31 errors after lock (rerun on commit 222cd29 on 2026-12-24, after the bench stopped at the clock-jitter deck's operating point on 20aa758)
     - +8 −7 +8 −4
     - not printed (a ppm case failed), 0 at 0 ppm
     - model_superposition (21.00%), code_sum_bound (3), sj_tolerance (0 UIpp)
   * - ff, passives at 1.15, at 110 °C and 0.665 V
     - locked, no PRBS31 error after lock
     - +12 −6 +6 −3
     - 28.25, 0.396
     - model_superposition (23.62%), code_sum_bound (3)

Rows that only the ss corner holds (the comparator-offset dies) print no figure at the tt and ff crossings, which is not a failure of theirs. On commit 9095f17 (2026-12-22) the same crossings had trained at two of ten, three had stopped at the clock-jitter deck at −10 °C and one in the trip search, and the ff die with the passives at 1.15 had locked with 3 and 12 PRBS31 errors after lock.

The delay line itself holds at these dies: on each die's codes the delay_mismatch bench of the same commit reads section gains of 0.90 to 1.063 and delays of 61.3 to 66.0 ps over the temperature and supply ends and the passive dies, and the delay sweeps of ``make crossed`` put a trim code at 60.4 to 65.6 ps on every section at every crossing timed, with no code latching a stage. What fails at the crossings is the path from x0 to s. The combiner's taps and load take their tails from references of their own, a resistor into a diode, whose current rises as the resistors fall, while the load's PMOS sources, which give most of y's conductance, grow in conductance faster than the pairs in transconductance. The gain from x0 to s is therefore lowest with the resistors 15% low, hot and at 0.665 V, and tap 0 runs to its rail there. On a tt die the same gain falls from 9.34 at −10 °C to 4.58 at 110 °C, which puts tap 0 at 14 at 110 °C, lets the code-sum limit bind and stretches the lock to 48.68 µs. Every one of these crossings stands on the list of open items with its figures. A redrawn combiner and gain stage (y held a follower's vsg above the sources' gate, rvt tap pairs, and a gain stage on its own beta multiplier) held the gain from x0 to s within −21% and +5% of its tt figure at seven conditions, but in the whole sign-off run of commit edaadeb it missed eye_height at ss (59.65 mVppd) and stopped the trip search at tt, and it was withdrawn (design failures). A third design, with the same target for y and a gain-stage tail degenerated on vbn, held the gain from x0 to s within −29% and +2.4% of its tt figure at seven conditions and locked every ppm case on the model at the ss die with the passives at 0.85 and at the ff die at 110 °C and 0.665 V, but the model bench at ss printed a timing margin of 0 UI, so it was put back as well (design failures, model bench of commit eb3f3fb).

The lane bench on transistors was run at the tt die at 110 °C, which is also the crossing with the largest code sum of those that trained (27), so the two runs are one. It stopped before its transient: the logic on the model, in the lane bench's own run at 0 ppm, ended with a CMA time-out (cause 3) where the model bench had locked at 30.76 µs, so y's common mode and the model agreement on transistors at this crossing are not measured. The same run before the load's booster was changed stopped the same way with taps at (14, −8, 12, −12) (design failures).

Block benches at the crossings
------------------------------

``make crossed-blocks`` runs the shortest bench of every other block once at eight crossings, through ``signoff sim`` as above, and writes build/signoff/crossed_blocks.md with the row lines that signoff printed and every figure. The benches are slicer, cmp, pi, frontend, dly_bias and powerup, and from commit 2934bea also delay_path. The crossings are the ss die (passives at 1.15) and the ss die with the passives at 0.85, both at −10 °C; the ss die with the passives at 0.85 at its own conditions; the ff die (passives at 0.85) and the ff die with the passives at 1.15, both at 110 °C and 0.665 V; the ff die with the passives at 1.15 at its own conditions; and the tt die with the passives at 0.85 and at 1.15. signoff judges every row of a bench at a crossing, whatever corners the row names.

``CROSSED_WORKERS=3 make crossed-blocks`` ran on commit e06feb0 on 2026-12-23, on the schematics (the circuits of commit dad5bc4):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Slicer resolve (ps)
     - Interpolator INL (ps)
     - Long run at x0 (mV)
     - Power-up (µs)
     - Modulus offset, 3σ (mV)
     - Tap-sign offset at the tap, 3σ (mV)
   * - ss at −10 °C
     - 36.85
     - 2.054
     - 66.22
     - 13.49
     - not run
     - not run
   * - ss, passives 0.85, −10 °C
     - 36.85
     - 2.796
     - 49.65
     - 8.03
     - not run
     - not run
   * - ss, passives 0.85
     - 39.04
     - 3.269
     - 46.98
     - 25.15
     - 21.53
     - 15.58
   * - ff at 110 °C, 0.665 V
     - 28.52
     - 1.833
     - 44.69
     - 19.32
     - 22.84
     - 14.69
   * - ff, passives 1.15, 110 °C, 0.665 V
     - 28.52
     - 1.437
     - 55.16
     - 20.01
     - not run
     - not run
   * - ff, passives 1.15
     - 24.88
     - 1.564
     - 57.51
     - 14.16
     - 22.61
     - 12.19
   * - tt, passives 0.85
     - 30.48
     - 2.018
     - 46.48
     - 9.86
     - 21.69
     - 13.55
   * - tt, passives 1.15
     - 30.48
     - 1.553
     - 58.54
     - 14.43
     - not run
     - not run

The slicer (no wrong decision on 20 mV over 30 seeds), the interpolator and the line's constant-gm core (tail 118.8 to 189.5 µA, settled within 161 ns) met every row at every crossing. The misses were:

- the cmp bench's strobe-skew deck found no operating point on the ss die at −10 °C, with either passive end, so no comparator figure was measured there. The deck now starts every converter, latch, divider and comparator as the clock-load deck does, and finds its operating point there (four samples, none wrong, strobe skew 1.82 ps, design failures). The bench then stopped in the tap-sign offset deck, which now starts every chain as a power-up leaves it (design failures). Run on its own at −10 °C on the ss die (the deck of commit b8e59b1, schematic, 2026-12-23), that deck reads 12.77 mV at 3σ with the passives at 1.15 and 13.79 mV at 0.85, against 20 mV. The row tap_sign_offset_cold holds it on the ss die at −10 °C in every sign-off run (2.6 CPU minutes). With the larger modulus cross pair (next item) the whole cmp bench then ran through at both crossings (commit 706449a, schematic, 2026-12-24). With the passives at 1.15 and at 0.85 it reads a modulus offset of 18.59 and 18.55 mV, kickback of 1.364 and 1.508 mV, strobe skew of 1.82 and 1.83 ps and no wrong function sample. The swap settles 94.3 ps before the next strobe with the passives at 1.15, short of the 100 ps of chop_settling, which is open at ss already (153.3 ps at 0.85). The worst trip error reads −2.19 mV at 1.15 and −29.98 mV at 0.85, where the DAC's level at code 31 lies 43.35 mV below its design value;
- its trip search stopped on the ff die with the passives at 1.15 at 110 °C and 0.665 V (the preset strobe of hi20h decided low, as in the model crossing of commit 9095f17, because the preset was asked at the combiner and the gain stage compressed it to 37.4 mV past R at s while the comparator tripped about 41 mV past R; the search now sets each preset at s, design failures) and on the tt die with the passives at 1.15 (no 1 mV bracket of hi20h after 12 runs, the trip lying near 220 mV);
- the modulus comparators' offset read 22.84 mV at 3σ on the ff die at 110 °C and 0.665 V and 22.61 mV on the ff die with the passives at 1.15, above the 22.5 mV of their row. Their cross pair now has 160 fins on 40-fin loads with 10-fin resets (design failures). The offset deck of the cmp bench, run on its own, reads 19.98 and 19.87 mV at those two crossings, and the whole cmp bench reads 19.47, 19.33 and 19.61 mV at tt, ss and ff (commit 706449a, schematic, 2026-12-24). Its other rows read as in the datasheet, with no wrong function sample, and its trip points are given with the design failures. The row modulus_offset_hot holds the first crossing in every sign-off run (1.2 CPU minutes);
- two comparator samples disagreed with s and R in the function check on the ff die with the passives at 1.15, where the modulus DAC's level at code 31 lay 36.1 mV above its design value (−43.8 mV on the ss die with the passives at 0.85). With the larger modulus cross pair the whole cmp bench finds none of its four samples wrong there (commit 706449a, schematic, 2026-12-24), while the skew deck alone on the former comparator, in the same tree and at the same crossing, still found two. The DAC's level under the strobes spans 104.86 to 240.66 mV with the new comparator against 88.14 to 228.85 mV with the former one, and the cause of the change was not traced further. The trip points there still lie +6.78, +21.99 and +43.13 mV above R at codes 8, 14 and 20, because the DAC's common mode does not follow that of s, and that stays on the list of open items;
- the long run at x0 read 66.22 mV on the ss die at −10 °C, above its 60 mV (the row is open at ss already);
- the power-up read 25.15 µs on the ss die with the passives at 0.85, above its 25 µs, the gain stage's offset-loop filter settling last. The loop's sense stages ran on fixed tails while their gain followed their load resistors, so the loop gain fell faster than the filter's RC. Their tails now sit over resistors of the loads' type, and the same bench reads 18.58 µs on that die, and 11.27, 17.23 and 9.04 µs at tt, ss and ff (powerup bench, schematic, 2026-12-23; design failures).

The delay_path bench ran alone at the same crossings (``CROSSED_WORKERS=2 python tools/crossed.py --blocks --bench delay_path`` on commit 2934bea, 2026-12-23, schematic). On the two ff crossings at 110 °C and 0.665 V section 3's input ended before its 1 dB point and that bench stopped, so they ran again on commit 7d67ca8, where such a section counts at the end of its input. The last column, row line_compression's figure, is from the same command on commit dcddfa0 (2026-12-24, schematic), whose runs gave the other columns again to the digits shown. Its rows are held at ss only, and the crossings read:

.. list-table::
   :header-rows: 1

   * - Crossing
     - x0 peak on PRBS7 (mV)
     - Lowest 1 dB input (mV)
     - Headroom
     - x3 against x0 delayed (%)
     - x3 against four times x3 at a quarter swing (%)
   * - ss at −10 °C
     - 66.75
     - 84.53
     - 1.27
     - 86.93
     - 15.01
   * - ss, passives 0.85, −10 °C
     - 46.97
     - 92.89
     - 1.98
     - 86.59
     - 6.32
   * - ss, passives 0.85
     - 44.52
     - 122.49
     - 2.75
     - 80.28
     - 3.62
   * - ff at 110 °C, 0.665 V
     - 42.63
     - 107.77 (end of section 3's input)
     - 2.53
     - 78.74
     - 6.12
   * - ff, passives 1.15, 110 °C, 0.665 V
     - 61.97
     - 104.02 (end of section 3's input)
     - 1.68
     - 80.94
     - 12.79
   * - ff, passives 1.15
     - 68.30
     - 85.93
     - 1.26
     - 88.84
     - 17.93
   * - tt, passives 0.85
     - 44.25
     - 100.85
     - 2.28
     - 86.61
     - 6.37
   * - tt, passives 1.15
     - 66.02
     - 95.58
     - 1.45
     - 85.84
     - 13.26

The headroom falls below 1.5 on the ss die at −10 °C and on the ff and tt dies with the passives at 1.15. x0's peak follows the passives, and the sections' 1 dB point falls with the cold (112.65 mV on the ss die at its own 110 °C). The same bench on the tt die at −10 °C, run once with ``signoff sim --at temp=-10`` on the bench of commit e9464bf, read 1.60 (86.72 over 54.28 mV). x3 misses x0 delayed at every crossing, as at the locked corners (design failures). x3 against four times its run at a quarter of the transmitter swing is met only on the ss die with the passives at 0.85 and misses elsewhere, most where x0's peak is largest and the headroom least (17.93% on the ff die with the passives at 1.15), as it misses at the locked corners (open items).

Failures met and mended
-----------------------

The first-cut trim added a cross-coupled pair on each stage output, fed from the section tail that the trim code set. With the passives at −15% (ss or ff devices, 0.665 V, 110 °C) every code left the sections at 41 to 56 ps. With the passives at +15% on ff devices (0.735 V, −10 °C) code 0 gave a latched stage. The trim now switches capacitors.

The crossings run before the line's constant-gm core, on per-corner codes with the tails on the bias cell's fixed reference, put the sections at 0.39 to 1.96 of their gain and the equaliser's boost at the strongest code at 2.9 to 17.5 dB (design review D1 and D2). The core and the per-die codes closed that part (design review R18).

The interpolator and clock-load decks found no operating point at −10 °C, because each CML-to-CMOS converter, and each latch and divider of the deserialiser, can hold either state while its clock rests, and the solver looked for the unstable middle. Both decks now start every such element in a defined state, as a power-up from zero does (design failures). The clock-jitter deck of the model bench, which sits at the crossing of cki on purpose, now reaches its operating point at tt and ss at −10 °C from held starts in three steps, and on the ff die with the passives at 1.15 once the inner nodes of the clock nets' slicers are guessed at their clock's phase (design failures). The model bench then ran at all ten crossings (Results above).

Not done
--------

No crossing was run with mismatch, and the lane bench on transistors has not run at a crossing since commit 9095f17. Every bench now runs through at every crossing, and what still misses there stands on the list of open items with its figure: the path gain from x0 to s on the ss die with the passives at 0.85 and on the ff die at 110 °C and 0.665 V, where tap 0 runs to its rail (three attempts in the design failures); the timing margin on the tt dies at −10 °C and with the passives at 1.15 and on the ss die at −10 °C, closed by rare tap sets that the sign-sign dither visits; the ff die with the passives at 1.15, which fails at −100 ppm with a closed eye and locks with errors at +100 ppm; the lock time and tap 0's headroom on the tt die at 110 °C; the sections' headroom and linearity where x0's peak is largest; the swap's settling on the ss die at −10 °C; and the modulus trip points where the DAC's common mode leaves that of s.

Lane on mismatched dies
-----------------------

``make mismatch`` runs the lane bench at tt, at the nominal wire load, on the die of mismatch seed 1 and then on that of seed 2. Each run goes through ``signoff sim`` with LANE_DIE_SEED set and writes into build/mismatch/seedN. CI does not run it. Like the other targets it runs in the project's virtual environment, where the logic finds cocotb. Every deck of the bench then sees the same mismatched devices: the pulses at y and s, the tap weights, the interpolator sweep, the clock load, the slicer aperture, the die's comparator offsets and the transistor lane. The logic finds its codes on the model built from those blocks, with the die's comparator offsets, and the lane carries PRBS7 at those codes.

tools/mismatch.py builds the die from the cell netlist that signoff hands the bench and from the levels in build/lane. It writes die_seedN.sp into the bench's folder, with one copy of a subcircuit for every instance under rx_lane, named by its path (cmp_mod_die_xcomparators_xlo, for example). Every instance of a cell therefore has devices of its own, and the two modulus comparators, the four tap-sign comparators and their isolation stages, the four slicers and every delay stage all differ. Each transistor carries a threshold offset (delvtrand) drawn from a normal distribution of 20 mV sigma at one fin, scaled by 1/√nfin, as in the slicer and cmp benches. The draws come from one numpy generator seeded with the seed and are taken in netlist order from rx_lane down: each copy's lines in order, with an instance's whole subtree drawn where its line stands. A die holds 1975 transistors. A transistor with a multiplier or with an offset of its own stops the build, because one draw could not stand for it.

With LANE_DIE_SEED set, every ngspice run of the bench includes the die and puts each top-level instance of a lane cell on the copy it stands for. An instance takes the die instance of the same name and cell, except for these:

.. list-table::
   :header-rows: 1

   * - Deck instance
     - Die instance
   * - xslicer0 to xslicer3 of the front-end decks
     - xdeser.xsde, xsdo, xsee and xseo
   * - xslicer of the slicer aperture deck
     - xdeser.xsde
   * - xcomb of the combiner decks
     - xcombiner
   * - xclocking of cell clocking, xdeser of cell deser
     - xclocking and xdeser, inside a copy of the wrapper
   * - xlane
     - the whole die

An instance of a lane cell that stands for no single die instance stops the run. The decks of the comparator lag and trip search (folders commons, latency and trip) keep nominal devices, because the die's comparator offsets reach the model on their own and a trip error measured on the die would count them a second time.

Comparator offsets of a die
~~~~~~~~~~~~~~~~~~~~~~~~~~~

After the blocks, the bench runs two decks on the die and the same two on nominal devices, side by side, and the model takes the die's figures less the nominal ones, whose part the model's trip errors already hold. The operating point of the front end at the reset codes gives the DC offsets of x0 to x3 and s, and the modulus DAC's level at the reset code 14 (R = 135.48 mV). The cmp bench's offset search, nine strobes with an integrator for each comparator, then finds the trip of each modulus comparator against ideal references at R, and that of each tap-sign comparator behind its own isolation stage, driven at its tap's common mode through 600 Ω. The search resolves 0.5 mV, and on nominal devices it finds every trip at −0.25 mV.

The offsets are referred to s as the model takes them. A tap's gain is the median over 150 MHz to 1 GHz of the magnitude of s over that of x_k with the tap alone at +15, as the pulse measurement finds it.

.. list-table::
   :header-rows: 1

   * - Offset
     - The comparator fires when
     - Formed from
   * - hi
     - s > R + hi
     - the shift of the DAC's level plus the shift of the hi comparator's trip
   * - lo
     - s < −R + lo
     - minus the same sum for the lo comparator
   * - sign k
     - the tap's part of s plus fixed k plus sign k is at least zero
     - minus the shift of the tap-sign comparator's trip at x_k, times the tap's gain
   * - fixed k
     - as for sign k
     - the shift of x_k's DC offset, times the tap's gain
   * - chop
     -
     - 0

Note that the transistor lane at this commit has no chop switch ahead of its tap-sign comparators, so on the model the die's tap-sign offsets are chopped during adaptation as the transistors do not chop them yet. The lane deck holds the found codes fixed, so its transient is not affected.

Results on seeds 1 and 2
~~~~~~~~~~~~~~~~~~~~~~~~

``make mismatch`` was run on 2026-12-22 on commit a2cdcfd, on the schematics with estimated wire loads, and again on commit 5b0cf46 with the later logic and the blocks store, which printed the same figures for both seeds. In those runs a die's blocks were measured on the die and never taken from the store. The store's key now holds the die's seed, so a die's blocks are stored under a key of their own, and no seed has been run since that change. The lane figures come from the transistor lane, the lock time and the model's eye from the model of the die. Seed 2 met every row of the lane bench. Seed 1 missed comparator_check by one sample, and the make target therefore ended with an error.

.. list-table::
   :header-rows: 1

   * - Figure
     - Seed 1
     - Seed 2
   * - hi and lo at s (mV)
     - +5.42, +11.08
     - +2.75, −2.75
   * - DAC level less R (mV, nominal +1.09)
     - +0.51
     - +9.35
   * - tap-sign trips at x0 to x3 (mV, nominal −0.25)
     - −0.75, −1.25, +2.75, −9.75
     - −11.75, −19.75, −7.25, −7.75
   * - sign at s (mV)
     - +4.17, +8.56, −25.59, +80.84
     - +105.78, +180.91, +64.52, +69.94
   * - DC offsets of x0 to x3 (mV)
     - −3.25, −0.45, −0.40, +4.79
     - −6.52, +0.17, +0.24, −1.11
   * - fixed at s (mV)
     - −27.10, −3.84, −3.42, +40.74
     - −59.97, +1.56, +2.26, −10.37
   * - taps' gains to s
     - 8.342, 8.557, 8.529, 8.510
     - 9.198, 9.278, 9.218, 9.325
   * - data-path offset at s, reset taps (mV)
     - −2.41
     - −5.52
   * - tap codes found by the logic
     - 8, −4, 4, −3
     - 8, −3, 3, −2
   * - data and edge interpolator codes
     - 8, 24
     - 8, 24
   * - lock time on the model at 0 ppm (µs)
     - 6.19
     - 6.19
   * - bits checked, errors
     - 256, 0
     - 256, 0
   * - eye at y, height (mV) and width (UI)
     - 113.75, 0.7981
     - 120.32, 0.8501
   * - model's eye at y, height (mV) and width (UI)
     - 105.09, 0.8017
     - 120.45, 0.8546
   * - edge vote balance (%)
     - 0.00
     - +6.25
   * - edge phase, lane less model (ps)
     - +0.59
     - −0.56
   * - comparator samples, near threshold, wrong
     - 24, 46, 1
     - 24, 57, 0
   * - energy (pJ/bit)
     - 0.9296
     - 0.9432

The lock time runs from reset release with the bias, offset loops and trims already settled. On seed 1 the high modulus comparator fired with s 21.6 mV below R at its reading instant, where s fell about 5 mV/ps (Design failures, Adaptation comparators). Two earlier runs of seed 1 on the same die missed other rows. With the die's offsets not yet in the model the logic chose data code 7, and the edge votes read +37.5%. With the die's offsets in the model but the nominal figures not yet taken off, the logic chose taps 8, −3, 4, −3, and the lane's transient found no operating point (Design failures, Lane).

Not run
~~~~~~~

Only tt and two seeds were run. The model's data-path offset at s stays at its 15 mV budget and is not the die's own. The comparator lag and trip decks keep nominal devices, as described above. The tap-sign comparators have no chop switch on the transistors yet.

Crossed corners
===============

Resistors and capacitors spread ±15% independently of the transistors, so the delay line must meet its delay at every crossing of a transistor corner with the passives at either end of their spread. A section's RC moves by −28% to +32% over those crossings, while the transistors alone move a section's delay by about 2%.

Delay trim
----------

Each of the five stages of a section carries three binary load capacitors on each output (1.8, 3.6 and 7.2 fF, scaled by cfac), each switched to vss by an NMOS of 2, 4 or 8 fins at its trim bit. A 4.8 fF floating capacitor is the fixed part of the load, and the 600 Ω loads (scaled by rfac) set the stage pole. One code step adds about 4 ps to a section at tt. The trim draws no current, cannot make a stage latch and leaves the stage's DC gain alone. The gain is set apart from it by each section's 5-bit gain code, which switches binary units of 69 kΩ across the stages' 784 Ω degeneration, from the same per-corner table.

The first stage of each section carries the offset loop's pair (80 µA) on its outputs. Every other stage carries a cascoded bleed of the same current, with its bleed gate at vcm (at vss on the first stage), so every stage output sits at the level of the dummy half stage that sets vcm, which carries the same bleed at a quarter scale. x2 and x3 each carry 14 fF a side (scaled by cfac), about what tap 1 adds to x1 at the strongest code, so the three sections use one range of codes.

The committed codes are 3 at tt, 0 at ss and 7 at ff, the same for all three sections.

Running the crossings
---------------------

``make crossed`` runs tools/crossed.py. It runs the delay and equaliser benches once at each crossing through ``signoff sim`` with ``--at`` setting vdd, temp, rfac and cfac, at most four runs at a time, each in its own folder (build/signoff/crossed_NAME_BENCH), and writes build/signoff/crossed_summary.txt. ``python3 tools/crossed.py --summary`` rewrites the summary from the folders without running anything.

For the crossings the delay bench sweeps every code, with the same code on all three sections and the combiner at the strongest code (15, −12, 0, 0). In CI it runs the committed codes of the corner and both ends of the trim (0 and 7) in the same way, and ``make trims`` (``tools/crossed.py --locked``) runs every code at tt, ss and ff, with ``DELAY_CODES=every`` set for the bench. Each code runs 40 bits of PRBS7 with 60 mV long runs at x0 and then a latch probe, which holds x0 at +60 mV, zero, −60 mV and zero for 0.6 ns each. Where the committed code is the same on all three sections, its latch probe follows the strongest code's whole PRBS7 run in one transient, and its delays are read over the same 40 bits, so that code needs no run of its own. A section counts as latched when its output at the two zero holds differs by more than 30 mV, or when its output swing over the probe is less than half or more than twice its input swing. The bench prints the figures of every code and then fails on a latched section. On the slow crossings the long codes leave x2 and x3 with too few zero crossings in 40 bits to be timed, and those codes print no delay.

The rows of the delay bench (gains, compression, noise, delay_short and delay_long) and the equaliser bench's boost are read at the committed codes of the transistor corner. At a crossing that moves the sections far from 62.5 ps those figures describe a line off its target, and the probe gain of the code sweep stands for the section gain at every code.

Results
-------

The crossings were run on 2026-12-22 with ``CROSSED_WORKERS=4 make crossed``, on the schematics with estimated wire loads, with each section's gain code at the committed code of the transistor corner (15 at tt, 23 at ss, 16 at ff). The summary is build/signoff/crossed_summary.txt. Five of the eight delay runs and four of the eight equaliser runs ended with a failure, and three delay runs printed no figure at all, so the crossings are not met.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices, supply, temperature, passives
     - Trim nearest 62.5 ps (delays, ps)
     - Section gains at the committed codes
     - Probe gain at 60 mV over the trim codes
     - Boost at the strongest code (dB)
   * - tt_passives_085
     - tt, 0.70 V, 25 °C, −15%
     - 7 (61.25, 59.35, 59.96)
     - 0.656, 0.657, 0.657
     - 0.646 to 0.655
     - 6.30
   * - tt_passives_115
     - tt, 0.70 V, 25 °C, +15%
     - 0 (63.87, 61.83, 66.23), codes 3 to 7 not timed
     - 1.484, 1.478, 1.307
     - 1.308 to 1.437
     - 17.50
   * - ss_passives_085
     - ss, 0.665 V, 110 °C, −15%
     - none printed: the bench stopped because x2 and x3 did not reach ±60 mV
     - none printed
     - none printed
     - 2.87
   * - ss_passives_115
     - ss, 0.665 V, 110 °C, +15% (the locked ss corner)
     - 0 (64.25, 62.66, 66.33)
     - 0.998, 1.001, 0.987
     - 0.960 to 0.978
     - 13.48
   * - ss_cold_passives_115
     - ss, 0.665 V, −10 °C, +15%
     - none printed: the sections' levels left too few points within ±12 mV for a small-signal gain
     - none printed
     - none printed
     - 10.41
   * - ff_passives_085
     - ff, 0.735 V, −10 °C, −15% (the locked ff corner)
     - 7 (62.77, 59.65, 59.59)
     - 1.006, 1.011, 0.992
     - 0.983 to 0.987
     - 13.45
   * - ff_passives_115
     - ff, 0.735 V, −10 °C, +15%
     - none printed, for the reason of ss_cold_passives_115
     - none printed
     - none printed
     - 5.07
   * - ff_hot_passives_085
     - ff, 0.665 V, 110 °C, −15%
     - 7 (62.10, 59.42, 60.14)
     - 0.574, 0.575, 0.565
     - 0.564 to 0.574
     - 5.41

The trims still reach the window wherever the sections could be timed, and no code latches a stage. The gains do not hold. Each section's gain is now set by a code from the per-corner table, and a stage's gain of about gm·RL/(1 + gm·Rdeg/2) moves about half as much as gm·R, so five stages move about 2.5 times as much. With the passives 15% off the corner's own, or 120 °C away from it, the sections run at 0.57 to 1.48 of their gain and the equaliser's boost at the strongest code falls to 2.9 to 6.3 dB or rises to 17.5 dB. The delay_mismatch bench in CI runs the same conditions one at a time on the committed codes (rows section_gain_range_low and section_gain_range_high), and three biases for the line whose transconductance would follow a resistor were tried and not put in (design failures, design review D1 and D2).

An earlier run on 2026-12-21, with a replica servo holding each section's gain, reached the window with some code at every crossing, with section gains of 0.97 to 1.03 at every section that settled within the gain sweep's holds.

Failures met and mended
-----------------------

The first-cut trim added a cross-coupled pair on each stage output, fed from the section tail that the trim code set. With the passives at −15% (ss or ff devices, 0.665 V, 110 °C) every code left the sections at 41 to 56 ps. With the passives at +15% on ff devices (0.735 V, −10 °C) code 0 gave 64 to 67 ps, code 1 jumped to 73 to 77 ps, and from code 3 the sections stopped toggling because the pair out-gained its load. At ss with −10 °C and the passives at +15% section 1 compressed by 1 dB at 70 mV. The switched load capacitors replace the pair, and the delay bench now sweeps every code with the latch probe.

Without the pair, a stage at ss, 110 °C with the passives at −15% reached a section gain of only 0.61 with the servo at its rail, because the 520 Ω loads and the 32-fin triode left too little gain. The loads are 600 Ω and the triode has 64 fins, which brings that crossing to 0.95 to 0.96 at 60 mV.

The offset pair drew its 60 µA through the first stage's loads only, which put the second stage's input about 18 mV below the replica's. At ff, −10 °C with the passives at +15% the triode runs in weak inversion, and section 1's gain read 1.13. Putting the offset pair into every stage, with a shared tail, loaded each output through the pair's drain conductance (five stages gave 0.93 at tt). The bleed is a cascoded sink with a tail of its own in every stage but the first, and the replica load is 2.39 kΩ, a little under four stage loads, to cover the offset pair's drain conductance on the first stage. Note that the section gain moves about five times as much as the replica load (2.5% moved it by 13%), because the replica's sources sit about 6 mV above the stages' and the triode runs in weak inversion.

The gain sweep's holds of 0.45 ns do not settle x3 at codes far from 62.5 ps, so a gain read there is low (0.76 at ff, −10 °C, passives +15%, code 7). The gains are read at the committed codes, and the code sweep reads each section's gain from the latch probe's 0.6 ns holds.

With every code swept in the delay bench, the bench ran past signoff's 30-minute limit on the shared machine, and the first run of the crossings lost tt_passives_085 and ss_passives_115 to the limit. The sweep runs 40 bits from bit 20 of PRBS7, past the opening run of seven ones, in place of 64 bits, and its probe holds are 0.6 ns. A bench of the 40-bit sweep then read codes whose x2 or x3 had too few crossings to time as a stopped section. The latch verdict is now taken from the probe alone, and an untimed code prints no delay. ff_passives_115's first delay run stopped at the committed code 7, which the main PRBS run could not time. The bench now records that failure and still runs the sweep.

In the 40-bit sweep section 3's delay grows faster than that of sections 1 and 2 at long codes (at tt, 61.4 to 70.7 ps from code 3 to 4 against 3.9 and 4.3 ps for sections 1 and 2), because its input x2 has already lost part of its short bits. The full PRBS runs at the committed codes do not show it.

Not done
--------

The equaliser bench reads its trim codes by corner name, so at a crossing its boost is measured at the transistor corner's committed code and not at the crossing's own code. The crossings were not run with the adapted tap codes in the code sweep, and no crossing was run with mismatch.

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

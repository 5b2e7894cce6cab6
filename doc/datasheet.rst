laurel-blind receive lane
=========================

laurel-blind receives 16 Gb/s NRZ on the host-facing side of an optical module's retimer. The line is terminated in 50 Ω a side and AC-coupled inside the lane. A degenerated input buffer feeds a four-tap continuous-time feed-forward equaliser, whose taps 1 to 3 come from a delay line of three one-UI sections. A gain stage drives StrongARM data and edge slicers, which two phase interpolators clock from the 8 GHz quadrature clocks. A latch deserialiser delivers 8 data and 8 edge bits at 2 GHz with a recovered 2 GHz clock. The lane's logic widens them to 32-bit words at 500 MHz, adapts the tap codes blindly by sign-sign constant modulus, and steers the interpolators with a second-order bang-bang CDR.

This is a pre-layout design. Every transistor figure comes from the schematics with estimated wire loads (0.15 fF a local net) and junction areas, and no figure comes from an extracted layout. Figures marked model come from the Python model of the lane, whose pulse responses and interpolator phases are measured on the schematics at the same corner, with the logic's RTL running in Icarus as its controller.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply (V)
     - Junction (°C)
     - Resistors and capacitors
   * - tt
     - typical
     - 0.700
     - 25
     - nominal
   * - ss
     - slow
     - 0.665
     - 110
     - +15%
   * - ff
     - fast
     - 0.735
     - −10
     - −15%

The bench transmitter swings 0.8 Vppd into a matched load with 15 ps edges and 150 fF pads, through the coupled stripline and connector model, which loses 14.15 dB at 8 GHz. The quadrature clocks arrive through 50 Ω with 300 fs rms random jitter, and the 50 µA bias reference through 1 MΩ and 1 pF.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - padp, padn
     - in
     - line, AC-coupled inside
   * - vdd, vss
     - supply
     - 0.7 V ± 5%
   * - ibias
     - in
     - 50 µA reference
   * - cki_p, cki_n, ckq_p, ckq_n
     - in
     - 8 GHz quadrature clocks
   * - tap0_0 to tap3_4
     - in
     - tap codes, magnitude bits 0 to 3 and a sign bit (1 for negative), −15 to +15
   * - trim1_0 to trim3_2
     - in
     - delay section trims, 3 bits each
   * - gain1_0 to gain3_4
     - in
     - delay section gain codes, 5 bits each, set per corner with the trims
   * - pid_therm0 to pid_therm15, pid_quad0 to pid_quad3
     - in
     - data interpolator thermometer and one-hot quadrant
   * - pie_therm0 to pie_therm15, pie_quad0 to pie_quad3
     - in
     - edge interpolator, at the data code plus 16 modulo 64
   * - mod0 to mod4
     - in
     - modulus level R = code × 300 mV / 31, differential at s
   * - cma_hi, cma_lo, cma_sx0 to cma_sx3, cma_chop, cma_d, cma_valid
     - out
     - comparator samples of UI 0 of every other byte, valid in the clk2g cycle of their own byte
   * - cma_chop
     - out
     - 1 for a sample whose tap-sign inputs were swapped, so the sign of tap k is cma_sx_k XOR cma_chop
   * - d0 to d7, e0 to e7
     - out
     - data and edge bits at 2 GHz, bit 0 earliest
   * - clk2g
     - out
     - recovered 2 GHz clock

The interpolator code counts up in its thermometer in even quadrants and down in odd ones, so each code step moves one unit. Each slot's sign comes from a NOR of two quadrant lines (slot a takes −i while quad1 or quad2 is high, slot b takes −q while quad2 or quad3 is high), and a slot's sign changes only where it carries no unit. At a quadrant boundary one thermometer line and two quadrant lines change in the same step. Between codes 31 and 32, and between 47 and 48, both quadrant lines that change feed the sign of the slot that carries 15 or 16 units, so a falling line that arrives before the rising one turns that slot the wrong way until the rising one arrives. All control lines leave one flop bank, and the CDR moves the code by at most one step an update.

The pi_boundary bench drives the lane's clocking level with the pi bench's clock sources and code lines, loads dck_p and dck_n with the deserialiser's data slicers, its first divider and every instance on that divider's outputs, and steps the data interpolator one code at a time across every quadrant boundary in both directions. Each step lasts two clock periods and comes a quarter period after the interpolator's upward crossing, as in the pi bench. The lines that change in a step arrive in an early and a late group, 0, 10, 20 or 30 ps apart. For each step the bench takes the split whose control word in between lies farthest in phase from both codes under the cell's sign decoding, which for 31 to 32 sends therm0 and quad1 ahead of quad2 and holds a word half a turn away. It counts the first divider's output edges against one a data clock period, window by window, so that a missed and an added edge do not cancel, and it reads the narrowest high or low pulse at the data converter's outputs and at the divider's clock inputs. The div2_pulse bench (``make div2-pulse`` at ss) drives the divider in the same load through the clock gates with single narrow high and low pulses in an 8 GHz clock, each width twice so that the divider meets it in both states. At ss the divider toggled on every high pulse of 25.93 ps and wider and on every low pulse of 27.47 ps and wider at its clock input, and it missed a low pulse of 26.47 ps, so row pi_boundary_pulse asks for 27.5 ps. At ff it toggled on every pulse of the sweep. The table gives what both benches printed in ``signoff sim`` at ss and ff on commit d212cf4 (2026-12-23, schematic). The bench took 149 CPU s at ss and 166 CPU s at ff.

.. list-table::
   :header-rows: 1

   * - Figure (schematic)
     - ss
     - ff
   * - first divider's edges missed or added over 80 steps, 160 expected (pi_boundary)
     - 0
     - 0
   * - narrowest pulse, every step (ps)
     - 49.66
     - 51.22
   * - narrowest pulse, steps without skew (ps)
     - 54.34
     - 58.76
   * - narrowest pulse, steps at 30 ps of skew (ps)
     - 49.66
     - 51.22
   * - narrowest high pulse on which the divider always toggled (div2_pulse, ps)
     - 25.93
     - 13.91, the narrowest of the sweep
   * - narrowest low pulse on which the divider always toggled (div2_pulse, ps)
     - 27.47
     - 15.64, the narrowest of the sweep
   * - widest pulse with a missed toggle (div2_pulse, ps)
     - 26.47
     - none

Every step falls at the same place in the clock period, and that place is not swept in the bench. In a scratch deck built with the bench's functions at ss (2026-12-23, schematic, with the edge slicers also in the load and a 3 ps step limit), steps between 31 and 32 at 30 ps of skew placed at each eighth of the period left between 41.98 ps (three eighths of a period after the crossing, and 42.07 ps at seven eighths) and 55.41 ps at the divider's input, and no edge was missed.

The adaptation's comparators are StrongARM latches strobed once in 16 UI from the data slicers' own clock net through a gate whose enable is retimed while dck_p is low, and every other clock net carries an idle copy of that gate. Two modulus comparators with a second input pair compare s with +R and −R from a 5-bit current DAC. Each of their four 64-fin lvt input devices has its own 375 Ω source resistor into one strobed switch, so both pairs keep their gain out to R at the highest codes, and a 160-fin slvt cross pair on 40-fin loads keeps the latch's share of the offset below that of the inputs. A two-inverter buffer inside each modulus comparator drives its switch and resets, so the strobe carries 10 fins of gate for each of them. A copy of the data slicer on the DAC outputs, strobed with the comparators, gives the level the same kick that the data slicers give s. Each tap-sign comparator sits behind an isolation stage whose delay matches the path from its tap to s. All of them are untrimmed. The cmp bench measures them at each corner.

The tap-sign comparators are chopped, and the modulus comparators are not. A cross switch (cmp_chop) ahead of each isolation stage swaps the two sides of its tap on alternate strobes, so the offsets of the isolation stage and of the sign comparator alternate in sign at the tap and average out of the sign-sign update (design review R14). The chop state comes from a divider on h and changes as h rises, about 0.6 ns after a strobe. The divider's second output takes the state as h falls at the strobe and passes the same retiming latch as the tap signs, so cma_chop reaches the logic with the timing of cma_sx0 to cma_sx3. Each nand of the swap pulls its pair's gate down through a tail on vbn, so the pair turns on over about 100 ps at a rate the bias sets. The charge of the isolation stage's input then reaches the tap slowly, and the kickback row holds with the swap changing. The switches add 16 slvt fins of diffusion to each side of a tap net, beside the combiner's 180, and delay the isolated tap by 1.4 to 2.3 ps over the corners, measured against the run of commit b57e054 without them.

Each isolation stage is a 48-fin lvt pair under 48-fin lvt cascodes whose gates sit on vdd, with 2 kΩ loads, 3 fF on each output and a 20-fin tail that draws 0.19 mA from vbn. Its gain is 3.7 at tt, 2.9 at ss and 3.9 at ff for a tap at 0.52 V, and its pair's own offset is about 12 mV at 3σ, so the sign comparator's offset counts for about a third at the tap. The cascodes keep the pair's Miller capacitance and the comparator's kickback off the tap, and each input adds about 2.4 fF to its tap net through the swap. The sign comparator has a 32-fin lvt input pair, because the isolated taps sit at 0.46 V at ss, and an 8-fin slvt cross pair, which settles its decisions near balance within 80 ps of the strobe at ss.

The stage's gain falls as its input common mode rises, because the pair then shares less of the voltage between tail and cascode. At x0's common mode it is 3.1 at tt (0.60 V) and 2.3 at ss (0.56 V), against 3.7 and 2.9 at the 0.52 V of the cmp bench, from an AC run of the cell on its own. The tap-sign offset search run at x0's common mode gave 14.3 mV at 3σ at tt, and at ss it stopped because one seed's decision near balance changed after the 95 ps read (both on the cmp bench's deck with the common mode changed, 2026-12-22, schematic). Tap 0's figures at ss are therefore not covered by the rows below.

The delay bench leaves the swaps and isolation stages off x0 to x3. In a deck of the delay bench with the swaps, isolation stages and sign comparators added on the taps (2026-12-22, schematic, strongest codes, PRBS7), the three sections took 66.01, 66.64 and 67.83 ps at ss, against 65.57, 65.71 and 66.66 ps with the 8-fin isolation stage and 64.95, 64.69 and 65.47 ps with none. At the adapted codes they took 62.38, 67.38 and 67.44 ps, against 61.58, 66.65 and 65.87 ps with the 8-fin stage and the delay bench's 60.61, 65.85 and 64.76 ps (delay bench at ss, 2026-12-22, schematic), so the longest section keeps 1.3 ps of the 68.75 ps row. The committed ss trim is already the fastest code, so this load is not trimmed away.

.. list-table::
   :header-rows: 1

   * - Figure (cmp bench, schematic)
     - tt
     - ss
     - ff
   * - cmp_mod offset, 3 sigma over 30 seeds (mV)
     - 21.83
     - 21.88
     - 21.96
   * - cmp_sign offset, 3 sigma over 30 seeds (mV)
     - 20.36
     - 20.80
     - 20.57
   * - tap-sign offset at the tap through swap, isolation stage and cmp_sign, 3 sigma over 30 seeds, worse chop state (mV)
     - 12.99
     - 14.33
     - 12.80
   * - tap-sign offset left after chopping, 3 sigma of each seed's mean over the two states (mV)
     - 0.00
     - 0.00
     - 0.00
   * - kickback on a tap through the swap and the isolation stage, swap changing between strobes (mV)
     - 1.468
     - 1.037
     - 1.780
   * - strobe against dck_p in the lane's load (ps)
     - 1.63
     - 2.26
     - 1.42
   * - modulus comparator's trip point against R, worst of codes 8, 14 and 20 (mV)
     - −4.72
     - +16.16
     - −13.97
   * - worst modulus level against code × 300 mV / 31 (mV)
     - +1.24
     - −21.71
     - +23.35
   * - isolation stage's latency less the tap-to-s latency, swap included (ps)
     - −3.73
     - +3.91
     - −7.99
   * - chop change after the strobe before it, least of three (ps)
     - 590.2
     - 619.4
     - 572.2
   * - chop change before the next strobe, least of three (ps)
     - 403.9
     - 371.5
     - 423.8
   * - swap until a 40 mV tap's isolated copy is within 1 mV of its value at the next strobe, most of two (ps)
     - 250.5
     - 275.5
     - 222.4
   * - chop change before the next strobe less the swap's settling (ps)
     - 153.4
     - 96.0
     - 201.4

The figures come from the cmp bench in the whole sign-off run (``.ci/run``) of commit 0323c33 on 2026-12-22, on the schematic netlists. The offsets are found by a search in the deck over the 30 seeds, and the trip points by a bracketing search to 1 mV, with each modulus comparator's s and DAC also carrying a comparator of the other kind, as in the lane. The DAC's error at full code follows the supply, and at code 14 (the reset value) it is about −9 mV at ss and +12 mV at ff. The trip points also follow the common-mode difference between s and the DAC's outputs, which is 41 mV at ss (s lower) and 23 mV at ff (s higher), so at code 20 they lie 16.2 mV above R at ss and 14.0 mV below it at ff. The swap's settling at ss misses the 100 ps of its row and stands on the pending list. The modulus comparators' cross pair, loads and resets were enlarged after that run, and on them the cmp bench of commit 706449a (2026-12-24, schematic) reads an offset of 19.47, 19.33 and 19.61 mV at tt, ss and ff and trip errors of +4.17, +14.30 and −5.56 mV, with the other figures of the table unchanged except the isolation stage's latency error (+3.96, +4.45 and −7.45 ps, against −3.73, +3.91 and −7.99 ps), whose cause was not looked into (design failures).

The tap-sign offsets are searched at the tap in each chop state, with the swap's devices mismatched as well. With static offsets the swapped search mirrors the straight one, so the residual stays below the search's 0.5 mV step. The tap's own offset ahead of the swap is not chopped and is not part of these rows. The chop change's place between the strobes is read in the lane's clocking and load, in the deck that measures the strobe. The swap's settling is timed in the kick deck, on a 40 mV tap driven through 600 Ω a side and held still, with the chop state changing midway between strobes.

Each delay section is five resistively loaded, source-degenerated stages with 112-fin pairs. Its 3-bit trim switches binary load capacitors (1.8, 3.6 and 7.2 fF a side in every stage), about 4 to 6 ps of section delay a step at tt. The specification asks for a 3-bit load-current code here. The first cut trimmed the delay that way, with the trim current feeding a cross-coupled pair in each stage's load, and that pair latched at ff with the passives 15% high while no code reached 56.25 ps with them 15% low, so the trim switches capacitors instead and holds the 3 bits and the 62.5 ps ±10% range of the requirement. Its 5-bit gain code switches binary units of 69 kΩ across the stages' 784 Ω degeneration. The stages' tails come from the line's own constant-gm core (dly_bias: a beta multiplier over a resistor of the loads' type, an error amplifier that holds its two drains equal, a start-up device, and a replica that holds the tails' diode at a stage's tail voltage, about 0.3 mA), so a section's gain holds over temperature and supply on a die's codes. Both codes are a die's trims, found at its corner's temperature and supply, held for each locked corner and each die whose passives differ from its corner's in one table, and loaded by the logic (registers TRIM and GAIN). The locked corners' trims are 3, 3, 2 at tt, 0 at ss and 6, 7, 7 at ff, and their gain codes 16, 15, 15 at tt, 19 at ss and 13 at ff (the crossed corners document gives the passive dies). Each section's offset loop senses its output through 500 kΩ and injects at its first stage.

The delay, delay_mismatch and dly_bias benches measure the line at each corner. The table gives their figures from the whole sign-off run (``.ci/run``) of commit 9095f17 on 2026-12-22, on the schematic netlists, with each row's limit in its label. The mismatch rows take seeds 1 to 10 of the line and its load on the corner's codes. The bias rows mismatch the bias cell and the line's core as well, and each seed runs on the gain codes that its own search found, as a test program would trim it. The range rows run the die's codes at −10 °C, 110 °C, 0.665 V and 0.735 V, one at a time, and the corner's other passive dies on their own codes.

.. list-table::
   :header-rows: 1

   * - Figure (delay, delay_mismatch and dly_bias benches, schematic)
     - tt
     - ss
     - ff
   * - section 1, 2 and 3 small-signal gains (0.95 to 1.05)
     - 1.007, 0.986, 0.962
     - 1.001, 1.001, 0.985
     - 0.986, 0.992, 0.965
   * - worst section's gain at 60 mV over its small-signal gain (at least 0.95)
     - 0.958
     - 0.968
     - 0.950
   * - section 1 input at 1 dB compression (mV, at least 90)
     - 98.4
     - 112.6
     - 90.5
   * - integrated noise of the line at x1 (mV, at most 1.85)
     - 1.324
     - 1.613
     - 1.184
   * - section gains over mismatch seeds 1 to 10, lowest to highest (0.90 to 1.10)
     - 0.966 to 1.040
     - 0.976 to 1.030
     - 0.949 to 1.036
   * - offset at x1 to x3 over the seeds, 3 sigma, worst section (mV, at most 10)
     - 6.28
     - 6.77
     - 6.64
   * - offset-loop corner over the seeds, lowest to highest (kHz, 50 to 150)
     - 66.7 to 109.5
     - 45.2 to 59.2
     - 69.7 to 151.8
   * - section gains with the bias mismatched too, each seed on its found codes (0.95 to 1.05, no code at 0 or 31)
     - 0.989 to 1.013
     - 0.990 to 1.010
     - 0.985 to 1.014
   * - section gains over the temperature and supply ends and the passive dies (0.90 to 1.10)
     - 0.928 to 1.026
     - 0.997 to 1.063
     - 0.900 to 1.009
   * - section delays over the same conditions (ps, 56.25 to 68.75)
     - 61.3 to 66.0
     - 62.7 to 64.2
     - 63.0 to 64.4
   * - line core's tail current after a power-up from zero, −10 and 110 °C (µA, at least 100)
     - 144.6
     - 128.8
     - 168.4
   * - line core's settling after that power-up (ns, at most 1000)
     - 129.8
     - 160.5
     - 107.3

The offset-loop corner is unmet at ss and ff, and the lowest section gain over the ranges at ff (0.8996 at 110 °C) misses 0.90 by 0.0004. These rows stand on the pending list (signoff/pending). The other rows of the table are met at every corner.

The combiner adds the four taps into one shared load. Each tap has one differential pair per magnitude bit, binary weighted from a unit of 12 fins, and its sign bit crosses the pair's inputs. The load is 5 kΩ a side from y to a common-mode node, with PMOS sources on a common gate and a common-mode servo that holds y at 0.767 of vdd by a sink while the taps draw little, and by a booster that pulls the sources' gate down, engaging 48 mV below the target, once they draw more than the sources give. y's common mode then falls by 40 to 47 mV at the logic's code-sum limit (ffe bench, row comb_cm_hold), and about 50 mV up to a code sum of 60. The load's gain does not follow so far (tap 0 at 0.35 of its gain alone at 60 units), so the logic bounds the sum of the four taps' code magnitudes at 27, the strongest code's sum (register SUM_LIMIT), and holds a move that would pass it. At the limit tap 0 keeps 0.970, 0.878 and 1.033 of its gain alone at tt, ss and ff (row comb_gain_hold, pending at ss), and the combiner's response differs from the sum of its taps alone by 16.4 to 19.3% (.ci/run of commit 9095f17). The PMOS sources sit in triode and give most of the load conductance, so the combiner's gain falls as its current rises. Every tap and the load therefore draw their tails from a reference of their own (1.9 kΩ from vdd into a 16-fin diode) rather than from vbn, and that current falls with slow devices, a low supply and high resistors. Each reference carries 160, 125 and 209 µA at tt, ss and ff in the operating point of the ffe bench's combiner deck. The gain stage stays on vbn. Its gain is bounded by its own headroom at ss, where no tail current gives more than 2.18.

.. list-table::
   :header-rows: 1

   * - Figure (ffe bench, schematic)
     - tt
     - ss
     - ff
   * - gain from x0 to y, tap 0 at 15 (comb_gain)
     - 2.983
     - 2.092
     - 3.519
   * - gain from y to s (gain_gain)
     - 2.505
     - 2.130
     - 2.595
   * - gain from x0 to s, tap 0 at 15 (path_gain)
     - 7.47
     - 4.46
     - 9.13
   * - combiner bandwidth (GHz)
     - 16.50
     - 15.60
     - 18.31
   * - gain stage bandwidth (GHz)
     - 13.00
     - 13.87
     - 12.24
   * - y common mode, tap 0 at 15 and at the strongest code (V)
     - 0.537, 0.500
     - 0.510, 0.453
     - 0.564, 0.537
   * - combiner supply current, tap 0 at 15 and at the strongest code (mA)
     - 4.79, 5.72
     - 3.63, 4.52
     - 6.36, 7.39
   * - boost at 8 GHz, strongest code (dB, at least 12)
     - 13.56
     - 13.56
     - 13.96
   * - boost at 8 GHz, flattest code (dB, at most 0)
     - −0.57
     - −0.47
     - −0.62
   * - data-path offset at the slicer input, 3 sigma over 10 seeds (mV, at most 15)
     - 5.62
     - 6.51
     - 5.68

The figures come from the ffe bench run alone at each corner with ``signoff sim`` on 2026-12-22, on the schematic netlists of commit 538a093. With the tails on vbn the same bench gave a gain from x0 to s of 7.52, 3.82 and 11.26 and a combiner bandwidth of 16.37, 18.89 and 13.78 GHz. The model bench on the same netlists ends with tap 0 at 9, 11 and 10 at tt, ss and ff, against 13 at ss with the tails on vbn in the same bench on the same day, and its worst timing margins are 0.325, 0.284 and 0.328 UI, against 0.379 and 0.320 UI at tt and ss on vbn. With every wire load doubled the margins are 0.388, 0.257 and 0.410 UI, against 0.284 and 0.305 UI on vbn, so the change at tt lies within the spread between the two wire loads, while ss loses about 0.04 UI to the combiner's lower bandwidth. The remaining spread of the gain comes mostly from the junction temperature, which the reference does not follow. On a tt die the gain from x0 to s is 9.34 at −10 °C and 4.58 at 110 °C. Over mismatch seeds 1 to 10 at tt the gain from x0 to s spreads by 10.0% (one sigma), of which the sources' reference pair (Npt and Npd) gives 7.4%.

The load's negative-capacitance pair (24-fin slvt devices on 12-fin tails, 8 fF between their sources) cancels part of y's capacitance up to about gm/(2 Cnc) and adds negative conductance above it. The capacitor leaves the pair no transconductance at DC, so it cannot latch y there, and it must not peak y where its negative conductance acts. The comb_stability bench drives x0 alone, as the ffe bench does, with the taps at the strongest code (15, −12, 0, 0) and with tap 0 alone at 15, and the gain stage and its loads on s. It reads the peaking of y, the highest gain from x0 between 100 MHz and 100 GHz over the gain at 100 MHz, the step at y for a 60 mV step of x0 driven stiffly, and two DC sweeps of x0 from −120 to +120 mV and back in 1 mV steps. The gain stage's offset loop is opened for the whole deck, because it would hold y's DC difference near zero and hide a latch. Rows comb_hysteresis (at most 1 mV between the two sweeps at the same input, about a sixth of the data slicer's 3σ offset taken back to y through the gain stage, where a latched load reads hundreds of millivolts) and comb_monotonic (no step of a sweep where y moves against x0 by more than 50 µV) hold at ff, whose −10 °C and fast devices give the pair its highest transconductance.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - peaking of y, strongest code / tap 0 alone (dB)
     - 0 / 0
     - 0 / 0.02
     - 0 / 0
   * - overshoot of the step at y, strongest code / tap 0 alone (%)
     - 0.26 / 0.65
     - 0.04 / 1.85
     - 0.45 / 0.46
   * - 10 to 90% rise of y, strongest code / tap 0 alone (ps)
     - 30.5 / 19.3
     - 25.4 / 20.2
     - 34.8 / 17.5
   * - largest difference of y between the sweeps up and down (mV, at most 1 at ff)
     - 0.015
     - 0.004
     - 0.020
   * - steps of the sweeps where y moves against x0 (at most 0 at ff)
     - 0
     - 0
     - 0

The figures come from the comb_stability bench run alone at each corner with ``signoff sim`` on commit 625b874 (2026-12-23, schematic). The bench takes 32 to 38 CPU s at a corner, and ``signoff run`` runs it at ff alone. The hysteresis it reads on the design is the solver's own. A scratch copy of the ff netlist with a plain cross-coupled pair of 96 fins on 192-fin tails and the capacitor shorted read 427 and 627 mV between the sweeps, while the same short with the pair's own 24 fins on 96-fin tails read 0.16 mV, so the load's conductance is far from a latch. At the strongest code the step at y has a slow part after 80% of its swing, which sets its rise time above that of tap 0 alone, and the AC response there falls 1.5% by 1.26 GHz and 5% by 2.5 GHz.

Over mismatch seeds 1 to 10, with every transistor of the bias cell, the combiner and the gain stage drawn as in the ffe bench's offset decks and the offset loop closed, y's common mode and tap 0's gain at the code-sum limit leave the bars that the die without mismatch meets. Tap 0's gain at the limit over its gain alone (the figure of row comb_gain_hold) reads 0.836 to 1.251 at tt and 0.779 to 1.104 at ss, and y's common mode falls by 30.2 to 74.1 mV at the limit (row comb_cm_hold: at most 60 mV). These come from ``make booster-mismatch`` (bench comb_booster_mismatch at tt and ss) on commit 625b874 (2026-12-23, schematic), which CI does not run, and stand on the list of open items. The gain at the limit follows the depth of y's fall there, which the gap between the sink servo's target and the booster's threshold sets, and that gap carries the offsets of both servos. On seed 9 at tt the whole draw gave 74.1 mV and 1.251, the sink servo's devices alone 57.0 mV and 1.107, and the booster's alone 61.7 mV and 1.081 (design failures).

Logic
-----

The logic (module lane_logic) runs on the recovered clk2g and on clk500, its quarter. Its register map, lock rules and cause codes are in the logic reference (sections Registers and Sequencer).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - clk2g, rst_n
     - in
     - recovered 2 GHz clock, reset (asserted low, released in step with clk2g)
   * - d[7:0], e[7:0]
     - in
     - data and edge bits from the deserialiser, bit 0 earliest
   * - cma_valid, cma_hi, cma_lo, cma_sx[3:0], cma_d
     - in
     - comparator samples, one each 16 UI
   * - clk500
     - out
     - word clock, clk2g divided by 4
   * - reg_addr[5:0], reg_wdata[15:0], reg_we, reg_rdata[15:0]
     - in, out
     - register port on clk500
   * - rx_data[31:0]
     - out
     - recovered word, bit 0 earliest
   * - tap0 to tap3, trim1 to trim3, gain1 to gain3, pid_*, pie_*, mod
     - out
     - the lane's control lines, from one flop bank on clk500
   * - locked, failed, cause[2:0]
     - out
     - lane status, cause 1 no signal, 2 CDR time-out, 3 CMA time-out, 4 tap at a rail, 5 closed eye. A dead line gives cause 1 only where the data slicer's offset holds the slicers still against the noise at s, and cause 3 on a die whose slicer offset is small against that noise

After reset the sequencer loads the trims, the gain codes and the modulus level from the registers and holds the taps at +12, 0, 0, 0 while the CDR acquires. Adaptation then runs with the CDR. When both loops have settled and the modulus comparators fire together on 10% to 90% of the samples, each of them on at least 8, the sequencer freezes the taps, halves the modulus level and counts the samples of 1024 that fall inside the inner eye. The lane locks if no more than the allowed count (register INNER_EYE, 64 at reset) did, and otherwise fails with cause 5 (closed eye). The tap-sign bits arrive swapped on alternate strobes, and the gearbox undoes the swap with cma_chop. The loop latency from a word on rx_data to the interpolator step its votes cause is four words (parameter LATENCY), and the proportional step is an eighth of an interpolator step. Yosys maps the logic to 5754 generic cells with no latch (``make rtl``). The logic bench runs 26 cases with the RTL in Icarus as the controller of the model at tt, and all 26 ended as expected. PRBS31 at −100, 0 and +100 ppm and a start across the interpolator's wrap locked in 7.72 to 10.28 µs with no PRBS31 error in the 1026 words after lock. Zero input and a stuck transmitter failed with cause 1 on the bench's +15 mV offset at s. On a die whose slicer offset is small against the noise at s they fail with cause 3, because noise toggles the slicers and the CDR locks on it (logic reference, section Sequencer), so a host cannot rely on cause 1 to report a dead line. Noise alone, the modulus register at zero and at full scale, and a reflection that the taps cannot reach failed with their cause codes. Every failing case kept its taps frozen. Ten comparator-offset dies and six cases of the modulus comparators' offsets at 3σ locked with no PRBS31 error. The cell count and the cases come from the whole sign-off run (``.ci/run``) of commit 0323c33 on 2026-12-22.


Lane at each corner
-------------------

The lane bench measures each tap's pulse response and the interpolator's phase per code at the corner, runs the logic in Icarus on the model at 0 ppm with the deck's own launch time, and then runs the whole transistor lane, comparators included, on 64 settling bits and 256 checked PRBS7 bits with the tap codes the logic ended on and the interpolator code next to the CDR's mean applied code whose model edge votes balance better. The codes below are those the logic found, and the figures those the lane bench printed, in the whole sign-off run (``.ci/run``) on a clean clone of commit dad5bc4 on 2026-12-23, on the schematic netlists. Every figure of this table that the README's results table also gives was printed the same, to the README's digits, in its run of commit 9095f17. The netlists and the logic did not change between the two commits. A run of 256 bits shows that the eye is open and says nothing about an error rate of 1e-12.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - tap codes (0 to 3), logic on the model
     - 9, −4, 4, −3
     - 13, −6, 5, −3
     - 8, −3, 3, −2
   * - data interpolator code, logic on the model
     - 9
     - 61
     - 50
   * - PRBS7 bit errors / bits compared, transistors
     - 0 / 256
     - 0 / 256
     - 0 / 256
   * - eye height at the combiner output (mVppd), transistors
     - 106.12
     - 125.05
     - 91.22
   * - eye width at the combiner output (UI), transistors
     - 0.8199
     - 0.8232
     - 0.8864
   * - model eye height against the transistors (%)
     - 2.87
     - 0.26
     - 2.25
   * - receiver energy (pJ/bit), transistors
     - 0.9248
     - 0.8507
     - 1.0884
   * - comparator samples / decisions near a threshold / decisions wrong, transistors
     - 25 / 67 / 0
     - 24 / 56 / 0
     - 24 / 64 / 0
   * - edge vote balance on the lane's interpolator code (%), transistors
     - −46.88
     - −9.38
     - −10.94

Each comparator sample holds seven decisions (hi, lo, four tap signs and the data bit), and a decision whose input lies within 20 mV of its threshold is counted apart. No compared decision was wrong at any corner. The edge vote balance misses the ±10 % of its row at tt and ff and meets it at ss. The ss codes sum to 27, the code-sum limit at reset. The eye at tt in doc/plots/eye_tt.png is drawn by tools/eye_plot.py from the lane bench run at tt of the sign-off run of commit 5255509, an earlier design than the table's, and it is not redrawn for it.

Timing margin and jitter (model)
--------------------------------

The model bench forms the statistical eye at the slicer input from the pulses, noise, offsets and jitter it measures at the corner, with the positions and tap codes of every word that the RTL drove after lock at −100, 0 and +100 ppm (the model reference). At ss it also runs the ten comparator-offset dies. Every rate below is an estimate that holds for the noise, offset and jitter in the table, and no low error rate has been simulated. The figures are those of the same whole sign-off run of commit dad5bc4 on 2026-12-23. The worst-case margin, the clock jitter, the lock time and the jitter tolerance were printed the same, to the README's digits, in the run of commit 9095f17 that the README's results table gives.

.. list-table::
   :header-rows: 1

   * - Figure (model)
     - tt
     - ss
     - ff
   * - timing margin at an estimated 1e-12, worst ppm case or comparator-offset die (UI)
     - 0.2847
     - 0.3078
     - 0.2759
   * - timing margin, 0 ppm case (UI)
     - 0.2847
     - 0.3984
     - 0.3938
   * - statistical eye height at s at 1e-12, worst case (mVppd)
     - 60.12
     - 80.47
     - 69.49
   * - noise at s, rms (mV)
     - 4.727
     - 4.656
     - 4.364
   * - static offset assumed at s, 3 sigma (mV)
     - 18.28
     - 18.41
     - 18.52
   * - clock jitter assumed, rms (fs)
     - 434
     - 728
     - 370
   * - power-up of the data path's loops, mismatch seed 1 (µs)
     - 11.27
     - 17.46
     - 9.04
   * - lock time with the power-up, worst ppm case (µs)
     - 21.55
     - 27.23
     - 18.81
   * - sinusoidal jitter tolerated at 10 MHz (UIpp)
     - 0.20
     - 0.30
     - 0.30

The clock jitter is the bench clocks' 300 fs with the clock path's own (314, 663 and 216 fs) in root-sum-square. The offset is the data path's (2.54, 2.63 and 2.59 mV sigma over 10 seeds) and the slicer's (5.54 to 5.60 mV sigma over 30 seeds) in root-sum-square at 3 sigma. No case closes its eye at any corner. The least margin is that of the 0 ppm case at tt, of comparator-offset die 8 at ss (the worst ppm case there, +100 ppm, reads 0.3565 UI) and of the −100 ppm case at ff. The rate is averaged over every set of tap codes that the logic dithers through after lock, in proportion to its words. The bathtub at tt in doc/plots/bathtub_tt.png and the training from reset in doc/plots/training_tt.png come from a run of ``python3 benches/lane.py model --plot`` at tt on commit 5255509's netlists, an earlier design than the table's, and are not redrawn for it.

Not yet available
-----------------

The figures in this section come from the whole sign-off run (``.ci/run``) of commit 9095f17 on 2026-12-22, on the schematic netlists, as the list of open items gives them. The logic has not been through the OpenROAD flow. The edge votes of the transistor lane are off balance on the lane's interpolator code, −46.9 % at tt and −10.9 % at ff (−9.4 % at ss), beyond the ±10 % of their row. Tap 0 ends at 13 at ss against the 12 of its row. The logic's code-sum limit held tap moves in 9 of the model bench's cases at ss, and in 15 of the logic bench's locking cases at ss and 1 each at tt and ff, although those cases locked. Tap 0's gain at the code-sum limit reads 0.878 of its gain alone at ss against the 0.90 of its row. The swap of the tap-sign comparators settles 96 ps before the next strobe at ss against the 100 ps of its row. The settled long-run level at x0 misses its 60 mV at ss (front-end bench, 62.1 mV on the list of open items). The offset loops' corner over mismatch seeds 1 to 10 reads 45.2 kHz at ss and 151.8 kHz at ff, outside its 50 to 150 kHz. The section gains over the temperature, supply and passive ranges fall to 0.8996 at ff at 110 °C against the 0.90 of their row. Over mismatch seeds 1 to 10, tap 0's gain at the code-sum limit over its gain alone spreads from 0.779 to 1.251 at tt and ss, and y's common mode falls by up to 74.1 mV at the limit (``make booster-mismatch`` of commit 625b874, outside CI). The jitter tolerance, a stretch row, reaches 0.3 UIpp at ss and ff only (0.20 UIpp at tt). The model's comparators carry offsets drawn at the bounds of their rows (22.5 mV for a modulus comparator, 20 mV for a tap-sign path at its tap), above the 21.83 to 21.96 mV and 12.80 to 14.33 mV measured at 3σ over 30 seeds. At several crossings of the specification's ranges the lane does not train on the model or the benches stop (``make crossed`` of commit 9095f17; document Crossed corners). No layout fault is planted yet, because no block is drawn. A circuit fault outside the gain stage's offset loop, a data slicer whose negative input device has half the fins of the positive one, was planted after that run. The slicer bench at ss on a copy with it read 171 wrong decisions on 20 mV over 30 seeds (``signoff sim`` of the slicer bench, schematic, 2026-12-23). The open items are listed in signoff/pending.

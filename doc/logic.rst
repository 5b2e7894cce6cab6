Logic
=====

The logic of laurel-blind takes 8 data bits and 8 edge bits from the deserialiser on every cycle of the recovered 2 GHz clock (clk2g), assembles them into 32-bit words at 500 MHz (clk500), and closes the two loops of the lane on those words. An Alexander phase detector and a second-order bang-bang filter steer both interpolators, and a sign-sign constant-modulus update steers the four tap codes from the comparator samples. A PRBS generator and checker, a register block and a bring-up sequencer complete it. It is synthesisable SystemVerilog in rtl/, one module a file, and it runs in Icarus (``iverilog -g2012``) and in Yosys with read_slang.

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - Module
     - Clock
     - Function
   * - gearbox
     - clk2g
     - byte assembly into words, clk500, comparator sample slots, chop undo, reset release for both clocks
   * - cdr
     - clk500
     - Alexander votes, loop filter, code register, both boundary-switched encoders
   * - cma
     - clk500
     - four tap accumulators, saturation, code-sum bound, freeze, load and override
   * - prbs
     - clk500
     - PRBS7 and PRBS31 generator, self-synchronising checker, error count
   * - regs
     - clk500
     - register block
   * - seq
     - clk500
     - bring-up sequence, lock detection, inner-eye check, time-outs and cause codes
   * - lane_logic
     - both
     - top, with the output flop bank

Clocks and reset
----------------

clk500 is bit 1 of a two-bit counter on clk2g, so it is a flop output, reset low, high for two clk2g cycles and low for two. rst_n asserts every flop asynchronously. Its release is synchronised by two flops on clk2g, and the release of the clk500 domain by two flops on clk500 that the clk2g reset clears. The clk500 domain leaves reset on the second rising edge of clk500, so the first register write that is taken is one held across the third edge. Every flop that drives an output has a reset, and with every input driven no output bit is X or Z on the first rising edge of clk2g after rst_n is released.

The tap, trim, gain, modulus and interpolator lines leave one flop bank on clk500. Their reset values are tap 0 at +12 with the other taps at 0, trims of 3, section gain codes of 15, a modulus of 14, and the lines of data code 0 and edge code 16. The mod lines carry the MOD code, and half of it while the sequencer is in CHECK. The gain codes' reset value is a single constant in lane_logic, which regs takes as a parameter, so GAIN and the gain lines always reset to the same codes. locked, failed and cause leave the same flop bank, so the tap update made on the edge that decides a failure reaches the tap lines together with failed. reg_rdata is combinational on reg_addr.

Gearbox
-------

The byte sampled on the clk2g edge at counter value 0 becomes bits 7:0 of the word, so bit 0 of rx_data is the earliest bit. The edge word is built the same way, with e[i] between d[i] and d[i+1]. The word is held in clk2g flops on the edge that ends counter value 3, which lies two clk2g cycles before and two after the clk500 rising edge that takes it, so the crossing needs no synchroniser. A word therefore reaches rx_data two clk2g cycles after its last byte is sampled.

Each word carries up to two comparator samples, the first two that arrive with cma_valid during its four bytes, in the order they came. A third sample in one word is dropped. With one sample every other clk2g cycle, as the lane makes them, every word carries exactly two.

The tap-sign comparators swap their inputs on alternate strobes, so that each one's offset enters the tap update with alternating sign instead of as a steady drift. cma_chop is retimed with cma_sx and is 1 for a strobe whose inputs were swapped. The gearbox inverts all four cma_sx bits of such a sample as it takes it, so every sample leaving the gearbox carries the true tap signs and the rest of the logic never sees the swap. cma_d, cma_hi and cma_lo are not swapped and pass unchanged.

CDR
---

The detector compares each edge bit with the data bits on both sides. The first edge of a word is the previous word's edge bit 31, between the previous word's data bit 31 and this word's data bit 0. On a transition, an edge equal to the earlier bit is an early vote (the code must rise) and an edge equal to the later bit is a late vote (the code must fall). The votes of a word are summed (early minus late, −32 to +32), and only the sign of the sum reaches the filter.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Filter quantity
     - Value
   * - phase accumulator
     - 16 bits, 6 integer bits (the code) and 10 fraction bits, wrapping modulo 64 codes
   * - proportional step
     - 2\ :sup:`−P` code per word of non-zero votes, P in CDR_GAIN, 1/8 code at reset
   * - frequency integrator
     - 16 bits signed, LSB 2\ :sup:`−16` code per word, saturating at ±32767 (±0.49998 code per word, ±488 ppm)
   * - integrator gain
     - 2\ :sup:`G` LSB per word of non-zero votes, G in CDR_GAIN, 16 LSB at reset
   * - integrator output
     - the integrator shifted right by 6 (arithmetic), in phase LSBs, added to the phase every word
   * - step bound
     - the sum of both paths is held within ±1023 phase LSBs, so the code moves at most one step a word
   * - LATENCY
     - a parameter of lane_logic, 4 words by default, at least 3

At ±100 ppm the code ramps by 0.1024 step a word, which the integrator carries at 6711 LSB, a fifth of its range, so the proportional path is left for the phase. With the reset loop gains the integrator needs at least 420 words of votes of one sign to reach that ramp.

The code register holds the integer part of the phase. Its target is that integer, or the CODE_SET register while the interpolator override is set, and the register moves one step a word towards the target by the shorter way round 64 codes. During an override the phase is loaded with the code and a zero fraction and the integrator is held, so the loop resumes from the override code when it is released. The encoders follow the code register. In even quadrants the thermometer holds step ones from bit 0 up and in odd quadrants 16 − step, the quadrant is one-hot, and the edge encoder works on the code plus 16, modulo 64.

The loop latency counts words on clk500. A word appears on rx_data after clk500 rising edge n, and the first change of pid_therm, pid_quad, pie_therm and pie_quad that its votes cause appears after rising edge n + LATENCY. Three words are the vote register, the phase and code registers and the output bank, and LATENCY − 3 flop stages delay the vote's sign. The delay from the slicers to rx_data (deserialiser and gearbox) is outside this count.

Constant modulus
----------------

For each valid comparator sample the error sign is e = sgn(y)·sgn(\|y\| − R), where sgn(y) is cma_d and \|y\| > R when cma_hi or cma_lo is set. Each tap accumulator then moves one LSB by −e·sgn(x\ :sub:`k`), with sgn(x\ :sub:`k`) from cma_sx[k] XOR cma_chop. The two samples of a word are applied in order, each with its own saturation. An accumulator has FRACTION + 6 bits (FRACTION is a parameter of lane_logic, 6 by default), stays within −15·2\ :sup:`FRACTION` and 16·2\ :sup:`FRACTION` − 1, and its code is the accumulator shifted right by FRACTION (arithmetic), so codes run from −15 to +15. The tap lines carry the code in sign and magnitude, bit 4 set for a negative code, and a zero code is always 00000.

The sum of \|code\| over the four taps is bounded by the SUM_LIMIT register, 27 at reset, which is the code sum of the strongest code (15, −12, 0, 0). The combiner holds y's common mode over every code sum, but tap 0's gain falls to about 0.6 of its gain alone at a sum of 40 (ffe bench at tt, schematic), so adaptation is kept where the combiner is linear. In normal operation the bound is not reached: at tt the PRBS31 cases settle at a code sum of 17 or 18, for example (9, −3, 4, −2). Dies with comparator offsets come up to the limit, and on a tt die at 110 °C the bound holds moves (Design failures, section Combiner and gain stage).

A move that would raise a tap's \|code\| and take the sum above the limit is held, and the accumulator keeps its value. Moves that keep or lower a tap's \|code\| always pass and are applied first. The raising moves of a sample are then taken in tap order, tap 0 first, each while the sum stays within the limit. The two samples of a word are bounded one after the other, so taps that cross a code boundary on the same sample or in the same word never take the sum past the limit. A limit written below the present sum holds every raise until the sum has come down to it. The override and the start values are loaded without regard to the limit. STATUS bit 6 is set in the word after the bound first holds a move and stays set until restart or reset, so a run shows whether the bound was ever reached.

The accumulators start at +12, 0, 0, 0 on reset and whenever the sequencer starts. They are frozen by the sequencer outside adaptation and by the tap freeze bit of CTRL. The tap override bit loads them every word with the values of TAP_SET01 and TAP_SET23, in the same sign and magnitude format, so adaptation resumes from those values when the bit is cleared.

PRBS
----

The generator and the checker use x\ :sup:`7` + x\ :sup:`6` + 1 (PRBS7) or x\ :sup:`31` + x\ :sup:`28` + 1 (PRBS31), and both send bit 0 of a word first. The generator starts with ones, as many as the order of the polynomial, and restarts there on a clear and on a change of mode, so its first bits match the project's model of the sequences. The inject bit flips bit 0 of the next generated word, and the loopback bit makes the checker read the generator instead of rx_data.

The checker predicts every received bit from the received bits 7 and 6 (or 31 and 28) before it and counts a mismatch as an error. It therefore needs no seed and takes any phase of the sequence. The first word after an enable, a clear or a change of mode only fills its history. A single flipped bit is counted three times, once as itself and once in each prediction that uses it. The count saturates at 65535, and it is cleared by the clear bit and when the lane locks, so a count of zero after lock means clean data since lock.

Sequencer
---------

.. list-table::
   :header-rows: 1
   :widths: 8 12 30 50

   * - State
     - Name
     - Taps
     - Leaves
   * - 0
     - START
     - loaded with +12, 0, 0, 0
     - after one word, to ACQUIRE
   * - 1
     - ACQUIRE
     - held
     - to ADAPT at the end of a CDR window that is locked, to FAIL at the CDR time-out
   * - 2
     - ADAPT
     - adapting
     - to CHECK at the end of a CMA window whose rules hold (to LOCK with the check disabled), to FAIL at the CMA time-out
   * - 3
     - LOCK
     - adapting
     - only on reset or restart
   * - 4
     - FAIL
     - frozen
     - only on reset or restart
   * - 5
     - CHECK
     - held
     - at the end of the check to LOCK, to FAIL with cause 5 or back to ADAPT, to FAIL at the CMA time-out

The sequencer leaves reset in START and starts by itself with the register reset values. The restart bit of CTRL sends it back to START from any state and clears locked, failed and cause. The CDR runs in every state.

CDR windows are 256 words long and follow one another from the start of ACQUIRE. At the end of each window the CDR counts as locked when all of these hold:

- the window holds at least 256 transitions, one a word on average;
- the absolute sum of early minus late votes over the window is below an eighth of the transitions (8·\|sum\| < transitions);
- the frequency integrator at the last word of the window differs by at most 512 LSB (2\ :sup:`−7` code per word, 7.6 ppm) from its value at the last word of the previous window;
- the frequency integrator is not at ±32767.

The transition rule refuses a window in which a few stray transitions cancel their votes. A line stuck behind the coupling capacitors gives exactly that: one transition where the first word of ones meets the detector's reset bit of 0 and one where the step arrives, an early and a late vote. The last rule refuses a loop whose integrator sits at a limit, because such a loop slips cycles and its votes can still balance. A loop far beyond the integrator's range can slip with its integrator off the limit, and these rules do not catch it (a behavioural lane at 1000 ppm passed them). The CDR lock flag keeps the result of the last complete window.

CMA windows are 2048 comparator samples long and follow one another from the start of ADAPT. At the end of a window the lane is locked when all of these hold:

- the CDR lock flag is set;
- over the window, including the code at its start, each tap code stayed within a range of one step (largest minus smallest at most 1);
- no tap code reached +15 or −15 in the window;
- the transitions in the window's words add up to at least the number of words;
- the modulus comparators fired on 205 to 1843 of the 2048 samples (cma_hi or cma_lo set), and each of them on at least 8 samples on its own.

Taps that settle on data leave the modulus comparators firing on about half the samples together. An offset in a tap-sign comparator turns into a steady tap drift that the constant-modulus update does not oppose, and it can leave one modulus comparator firing on about half the samples and the other on none while the taps stay steady. The chop removes that drift, and the rule on each comparator refuses the state if it arises. Tap 0 balances only the two comparators' sum, so a data-path offset at s, or the comparators' own offsets, split the hits unevenly between them. With the model's +15 mV data-path offset the high comparator fired on 40% to 48% of the samples and the low one on 1% to 10% on lanes whose eyes were open and which carried no PRBS31 error after lock. A floor of 10% on each comparator held such lanes in ADAPT until a CMA time-out, so each comparator is held only to having fired at all (8 samples in 2048).

Each phase has a time-out in words. CDR_TIMEOUT counts from the first word of ACQUIRE. CMA_TIMEOUT counts from the first word of ADAPT and goes on through CHECK and any return to ADAPT, so a lane cannot pass between them for ever. The phase fails on the word at which the count reaches the register value, and a lock or a closed eye found on that same word wins.

.. list-table::
   :header-rows: 1
   :widths: 8 20 72

   * - Cause
     - Name
     - Set when
   * - 0
     - none
     - not failed
   * - 1
     - no signal
     - the CDR time-out falls while the last CDR window held fewer than 256 transitions, or the CMA time-out falls while the last CDR window held fewer than 256 transitions or the last CMA window fewer transitions than words, and the modulus comparators fired on fewer than 205 samples of the last CMA window (or no CMA window has ended). A dead line gives it only while the data slicer's offset holds the slicers still against the noise at s. On a die whose slicer offset is small against that noise, a dead line or a stuck transmitter fails with cause 3 at the CMA time-out
   * - 2
     - CDR time-out
     - the CDR time-out falls with at least 256 transitions in the last CDR window
   * - 3
     - CMA time-out
     - the CMA time-out falls with no tap at ±15 and no cause 1
   * - 4
     - tap at a rail
     - the CMA time-out falls with a tap code at +15 or −15 and no cause 1
   * - 5
     - closed eye
     - the inner-eye check ends with the CDR lock flag set and more samples inside the inner eye than INNER_EYE allows

A window that ends on the word of the time-out counts as the last window. The CMA window counts restart on every entry to ADAPT, so in CHECK, and in ADAPT until its first window ends, no CMA window has ended. No signal outranks a tap at a rail, because on a dead line the constant error sign drives the taps towards their rails until the code-sum limit holds them. No signal also needs the modulus comparators quiet, because with a modulus of zero the taps adapt towards zero and starve the transitions while the signal is still there, and the comparators then fire on every sample (cause 3).

A lane without signal casts no votes only while the data slicer's offset holds it still against the noise at s. Such a lane never has the transitions for CDR lock, and fails with cause 1 at the CDR time-out. A stuck line on such a die can still pass one CDR window while its decaying step crosses the slicer offset and noise toggles the slicers. Adaptation then runs on a dead line, and the CMA time-out finds the last windows without transitions (cause 1). On a die whose slicer offset is small against that noise, noise toggles the slicers and the CDR locks on it, so a dead line or a stuck transmitter fails with cause 3 at the CMA time-out. A host cannot rely on cause 1 to report a dead line: a lane that fails with cause 3 may have no signal. The logic bench's zero_input and stuck_line cases carry the model's +15 mV data-path offset at s and fail with cause 1, and no bench case holds a dead line on a die with a small slicer offset.

Noise alone has the transitions and balanced votes of data, so the CDR locks, and the taps settle much as they do on data, with the modulus comparators firing on about half the samples. What tells data from noise is the distribution of the samples, which the inner-eye check reads: Gaussian amplitudes fill the inner eye, and noise alone fails with cause 5 at tt and ff. At ss, where the path gain from x0 to s is lowest, the taps on noise alone reach a rail before the check, and the lane fails with cause 4 (the logic bench of the .ci/run of commit dad5bc4, model of the schematic). The case stays in as a listed miss at ss. An earlier rule held tap 0's sign to the data decision on all but 64 of 2048 samples, because binary data keeps tap 0's own signal clear of zero at the sampling instant. With the tap-sign comparators' offsets in the model (about 36 to 39 mV at the tap at 3σ, against a one-bit pulse of 33 mV at x0) the two differed on up to 17% of the samples of dies whose eyes were open and which carried no PRBS31 error, while line noise gave 3% to 10%, so the rule was dropped.

Inner-eye check
~~~~~~~~~~~~~~~

The lock rules above hold on a half-closed eye, and the host takes lock as valid data. With the check enabled (INNER_EYE bit 15, set at reset), a CMA window whose rules hold therefore leads to CHECK and not to LOCK. In CHECK the taps are held and the mod lines carry the MOD code shifted right by one (7 at the reset code of 14, odd codes rounded down), from the word after the state changes. The first 16 samples of CHECK are not counted, because the halved level must pass the output bank and settle in the DAC, and the samples taken with it return through the gearbox. Of the next 1024 samples, those on which neither cma_hi nor cma_lo is set lie inside the inner eye. At two samples a word the check lasts 520 words (1.04 µs), and that time is part of every lock time.

At the end of the check the sequencer goes:

- to LOCK when the CDR lock flag is set and at most the allowed count (INNER_EYE bits 9:0) of samples lay inside the inner eye;
- to FAIL with cause 5 when the CDR lock flag is set and more samples lay inside;
- back to ADAPT when the CDR lock flag is clear, because samples taken by an unlocked CDR say nothing of the eye, and a fresh CMA window starts there.

The CMA time-out during CHECK fails the lane with cause 1, 3 or 4 by the same rules as in ADAPT. The mod lines return to the full code on the word after CHECK ends, so the first few samples of LOCK still saw the halved level. They move each tap accumulator by a few LSB, well below one code step. With the check disabled, a window whose rules hold leads straight to LOCK.

Registers
---------

Registers are 16 bits wide, written on the rising edge of clk500 when reg_we is high, and read combinationally from reg_addr. Fields not listed read 0, and so do unlisted addresses. Writes to read-only addresses are ignored.

.. list-table::
   :header-rows: 1
   :widths: 8 14 10 10 8 50

   * - Address
     - Name
     - Bits
     - Reset
     - Access
     - Meaning
   * - 0x00
     - CTRL
     - 0
     - 0
     - W1
     - restart the sequencer (reads 0)
   * -
     -
     - 1
     - 0
     - RW
     - tap freeze
   * -
     -
     - 2
     - 0
     - RW
     - tap override from TAP_SET01 and TAP_SET23
   * -
     -
     - 3
     - 0
     - RW
     - interpolator override from CODE_SET
   * - 0x01
     - TRIM
     - 8:0
     - 0x0DB
     - RW
     - trim1 in 2:0, trim2 in 5:3, trim3 in 8:6, 3 each at reset
   * - 0x02
     - MOD
     - 4:0
     - 14
     - RW
     - modulus level
   * - 0x03
     - TAP_SET01
     - 12:8, 4:0
     - 0x000C
     - RW
     - tap 1 and tap 0 override, sign and magnitude
   * - 0x04
     - TAP_SET23
     - 12:8, 4:0
     - 0
     - RW
     - tap 3 and tap 2 override, sign and magnitude
   * - 0x05
     - CODE_SET
     - 5:0
     - 0
     - RW
     - data interpolator override code
   * - 0x06
     - CDR_GAIN
     - 6:4, 2:0
     - 0x43
     - RW
     - G in 6:4 (integrator gain 2\ :sup:`G` LSB), P in 2:0 (proportional step 2\ :sup:`−P` code)
   * - 0x07
     - CDR_TIMEOUT
     - 15:0
     - 4096
     - RW
     - ACQUIRE time-out in words
   * - 0x08
     - CMA_TIMEOUT
     - 15:0
     - 16384
     - RW
     - ADAPT and CHECK time-out in words
   * - 0x09
     - PRBS_CTRL
     - 0
     - 1
     - RW
     - checker enable
   * -
     -
     - 1
     - 1
     - RW
     - mode, 1 for PRBS31 and 0 for PRBS7
   * -
     -
     - 2
     - 0
     - W1
     - clear the count and restart the generator (reads 0)
   * -
     -
     - 3
     - 0
     - RW
     - loopback, the checker reads the generator
   * -
     -
     - 4
     - 0
     - W1
     - flip bit 0 of the next generated word (reads 0)
   * - 0x0A
     - PRBS_ERRORS
     - 15:0
     - 0
     - R
     - checker error count, saturating
   * - 0x0B
     - GAIN
     - 14:0
     - 0x3DEF
     - RW
     - gain1 in 4:0, gain2 in 9:5, gain3 in 14:10, the degeneration code of each delay section, 15 each at reset
   * - 0x0C
     - INNER_EYE
     - 9:0
     - 64
     - RW
     - most samples of the 1024 that may lie inside the inner eye, reset to the lane_logic parameter INNER_EYE_ALLOWED
   * -
     -
     - 15
     - 1
     - RW
     - inner-eye check enable
   * - 0x0D
     - SUM_LIMIT
     - 5:0
     - 27
     - RW
     - largest sum of \|code\| over the four taps that adaptation may reach
   * - 0x10
     - STATUS
     - 0
     - 0
     - R
     - locked
   * -
     -
     - 1
     - 0
     - R
     - failed
   * -
     -
     - 4:2
     - 0
     - R
     - cause
   * -
     -
     - 5
     - 0
     - R
     - CDR lock flag
   * -
     -
     - 6
     - 0
     - R
     - the code-sum bound held a move since the last restart or reset
   * -
     -
     - 10:8
     - 0
     - R
     - sequencer state
   * - 0x11
     - CODE
     - 5:0
     - 0
     - R
     - data code on the pid lines
   * - 0x12
     - TAPS01
     - 12:8, 4:0
     - 0x000C
     - R
     - tap 1 and tap 0 on the tap lines
   * - 0x13
     - TAPS23
     - 12:8, 4:0
     - 0
     - R
     - tap 3 and tap 2 on the tap lines
   * - 0x14
     - FREQUENCY
     - 15:0
     - 0
     - R
     - frequency integrator, two's complement, 2\ :sup:`−16` code per word

Verification
------------

``python -m pytest -q tests/test_logic_rtl.py`` runs the RTL in Icarus on small testbenches in tests/cases/logic. They check the interpolator lines against the model's encoding at all 64 codes with the edge code at data plus 16, the one-step walk across the wrap from 63 to 0, the votes of hand-made words against counts made by hand and of random words against the model's Alexander detector, the filter's code, integrator and phase word by word against the numbers above, the latency at 3, 4 and 6 words, the gearbox's byte order and sample slots with the sign bits inverted back on chopped strobes, the chop undo through the gearbox into the accumulators (swapped, straight and alternating strobes giving the same taps, and random samples against the model's update on the recovered signs and not on the raw ones), both generators against the model's first 200 bits, the checker (zero on clean data from four phases, three errors for each flipped bit, saturation), the accumulators against the model's constant-modulus update including saturation at ±15, freeze, load and override, the code-sum bound against the model's (every tap driven outwards from reset to a sum of exactly 27 and no further, taps crossing on the same sample with room for one, two samples of a word whose second crossing finds no room, a move towards zero at the limit freeing a unit for a later tap on the same sample, every raise held under a limit below the sum, moves towards zero passing at the limit, no hold while frozen, loaded or overridden, and the taps reaching (15, −15, 15, −15) at a limit of 60), the register reset values, writes and read-back of TRIM, GAIN, INNER_EYE and SUM_LIMIT with a different code in each field and the lines that follow them, STATUS bit 6 set by one held move and cleared by restart, INNER_EYE and SUM_LIMIT back at their reset values after a second reset, each lock and time-out rule at its boundary (among them a CDR window of two transitions whose votes cancel, tap 0's sign against the decision on 64 and 65 samples, each modulus comparator on 7 and 8 samples with the other one in range, the sum at 1843 and 1844, an uneven split of 980 and 20 samples either way, and one comparator on half the samples with the other on none), the cause when either last window is short of transitions with a tap at a rail, the inner-eye check at its boundary (allowed counts of 0, 64, 300 and 1023, with the inside samples first or last in the window, so that the skipped samples and both ends of the window are tested), the taps held and the level halved through CHECK, the return to ADAPT on a CDR that lost lock during the check, the CMA time-out inside CHECK, the direct lock with the check disabled, and the reset test, whose output vector is checked against the output ports of lane_logic.

The same tests close both loops around a behavioural lane written in the testbench, not the project's model: PRBS31 traffic, one postcursor of half the cursor, Gaussian noise of 0.05 on y, 1 code step rms of edge jitter and 300 words of bit errors at the start. Its sign comparators swap their inputs on alternate strobes, and its modulus level follows the mod lines in proportion to the code. The lane locked with no code jump, a largest code sum within the limit and STATUS bit 6 clear, no tap move before ADAPT, mod at 7 and the taps still through the 520 words of CHECK, no sample inside the inner eye, mod back at 14 after it, and a clean PRBS count over the 512 words after lock. It failed with the right cause with no input (cause 1), with edge samples stuck early (cause 2), with a modulus level the comparators always exceed (cause 3), with one they never reach (cause 4) and with Gaussian noise of 0.4 on y (cause 5, with 224 of the 1024 samples inside the inner eye and the taps frozen for the 64 words after the failure). The same noisy lane locked with the check disabled and with an allowed count of 1023. With SUM_LIMIT written to 14 the code sum rose to exactly 14 and STATUS bit 6 was set.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Behavioural lane case
     - Lane lock at word
     - Time at 2 ns a word
   * - −100 ppm, 20 steps from the data phase
     - 6657
     - 13.3 µs
   * - 0 ppm, locking across code 63 and 0
     - 2817
     - 5.6 µs
   * - +100 ppm
     - 3841
     - 7.7 µs

Logic bench
~~~~~~~~~~~

benches/logic.py runs lane_logic in Icarus through cocotb as the controller of the model lane (model/link.py). It takes the pulse responses of the four taps at s, the tap weights and the interpolator phases at tt on the schematic from the blocks store (build/blocks), where the first bench of a run to need them at that corner measures them, and then steps the model one word at a time with the codes on the logic's outputs. A small SystemVerilog harness around lane_logic (benches/logic_feed.sv) makes clk2g, hands each word's data, edge and comparator bytes to the logic one a cycle from a single write, and gathers the outputs into one vector that the bench reads once a word. Each comparator sample carries the raw tap-sign bits and the chop bit of the model's word. The model adds a data-path offset of +15 mV and 3 mV rms of Gaussian noise at s. A stuck transmitter sends −1 from its first bit through the coupling capacitors, and noise alone sends Gaussian amplitudes of unit variance, one a UI, through the same pulses and taps as data, so the tap-sign comparators see it. A locking case passes when the lane locks and the PRBS31 checker counts no error in the 1026 words after lock. A failing case passes when it fails with the expected cause and the taps stay frozen. In every case the bench first writes the trims and section gain codes that the blocks were measured with into TRIM and GAIN and restarts the sequencer. From the third word after the word that writes the restart, the trim and gain lines are checked against those codes in every word, and a case whose trim or gain lines differ fails. A case whose tap lines carry a code sum above SUM_LIMIT fails. The bench prints logic.cases and logic.failures (rows logic_cases and logic_bench), logic.reset_unknown_outputs (row logic_reset), logic.code_sum_max (the largest code sum on the tap lines of any case after reset) and logic.code_sum_held (the count of cases in which STATUS bit 6 was read set), and the same two figures with the suffix _locking over the cases that must lock. The lane bench prints the same two figures in model mode over its own cases. The results below come from ``signoff sim signoff/lane.toml logic --corner tt`` on the RTL with the inner-eye check and the per-comparator rule (commit 720d100, 2026-12-22), with the blocks measured at tt on the schematic and the model supplying no chop bits. It is one bench at one corner, not a whole run.

.. list-table::
   :header-rows: 1
   :widths: 16 40 16 28

   * - Case
     - Stimulus
     - Expected
     - Result
   * - prbs_m100ppm
     - PRBS31 at −100 ppm
     - locked
     - locked at 9.26 µs
   * - prbs_0ppm
     - PRBS31 at 0 ppm
     - locked
     - locked at 8.23 µs
   * - prbs_p100ppm
     - PRBS31 at +100 ppm
     - locked
     - locked at 10.28 µs
   * - prbs_wrap
     - PRBS31 at 0 ppm, launched so that the balanced code lies between 63 and 0
     - locked across the wrap
     - locked at 7.72 µs
   * - zero_input
     - no transmitter
     - cause 1
     - cause 1 at the CDR time-out
   * - stuck_line
     - transmitter stuck at −1
     - cause 1
     - cause 1 at the CMA time-out
   * - noise_alone
     - line noise
     - cause 5
     - cause 5 at the inner-eye check
   * - modulus_zero
     - PRBS31, modulus code 0
     - cause 3
     - cause 3
   * - modulus_full
     - PRBS31, modulus code 31
     - cause 4
     - cause 4
   * - closed_eye
     - PRBS31 through pulses with a copy of themselves 8 UI later at half their size
     - cause 5
     - cause 5 at the inner-eye check
   * - die_1 to die_8
     - PRBS31, comparator offsets drawn from fixed seeds (model reference, section Comparator offsets)
     - locked
     - locked at 6.19 to 14.38 µs, combiner eyes 83.1 to 112.9 mVppd
   * - die_worst_plus, die_worst_minus
     - PRBS31, hi and lo 3σ inwards, every tap-sign and tap offset at +3σ or −3σ
     - locked
     - locked at 8.23 µs, combiner eyes 76.3 and 91.1 mVppd
   * - modulus_common_plus to modulus_lo_minus
     - PRBS31, the modulus comparators' common offset at ±3σ and each alone at ±3σ
     - locked
     - locked at 6.19 to 10.28 µs

The results are those of the logic bench in the whole sign-off run (``.ci/run``) of commit 0323c33 on 2026-12-22, on the model of the schematic at tt.

A run of ``signoff sim signoff/lane.toml logic --corner tt`` on the RTL with the code-sum bound (2026-12-22, blocks measured at tt on the schematic) gave 26 cases and no failure, with code_sum_max 27 and code_sum_held 1 over every case and code_sum_max_locking 27 and code_sum_held_locking 0 over the cases that must lock. The one case with a held move was stuck_line, which adapts on a dead line until the CMA time-out. No locking case had a move held, but die_4 reached a code sum of 27 and die_3 one of 26 while adapting, so on these dies the limit is reached with no margin. The PRBS31 cases reached 20 and settled at (9, −3, 4, −2) at 0 ppm and (9, −3, 3, −2) at ±100 ppm and across the wrap.

With a floor of 205 samples on each modulus comparator, every locking case spent five CMA windows in ADAPT before its check. The high comparator fired on 823 to 877 samples of 2048 (40% to 43%) and the low one on 152 to 197 (7% to 10%) while the CDR was locked and the taps steady, because the model's data-path offset of +15 mV moves every sample towards the high comparator's level and away from the low one's. Each case locked on a window that happened to fall inside the limits. That run led to the floor of 8 samples above.

In an earlier run on the blocks of the delay line before its trim rework, the stuck line entered ADAPT at word 771. In the CDR window before it, its decaying step crossed the offset and noise toggled the slicers (1383 transitions in the model at fixed codes), and it then adapted on a dead line until the CMA time-out. Noise alone entered ADAPT at word 515 and its taps settled, and before the inner-eye check it was the rule on tap 0's sign that kept it from lock.

``make rtl`` synthesises lane_logic with Yosys (read_slang, ``synth -top lane_logic``), fails on any latch or on ``check -assert``, and prints the cell count. It gave 7216 generic Yosys cells with no latch, against 5754 before the code-sum bound. The mapping to the ASAP7 cells and its timing belong to the flow script, which is not built yet.

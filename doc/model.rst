Model
=====

The model of laurel-blind is the Python package model/ on numpy and scipy, with the logic's RTL running in Icarus through cocotb as the controller of both loops. It is built at each corner from simulations of the schematics at that corner, which the model bench (``python3 benches/lane.py model``, run by ``signoff run``) makes before it runs the model. It gives the lock time, the timing margin at an estimated error rate of 1e-12, the statistical eye height at the slicer input and the tolerance to sinusoidal jitter. Every rate it gives is an estimate that holds only for the noise, offset and jitter it states.

Pulse responses
---------------

Each tap's pulse p_k(t) is the response at the slicer input s (and at the combiner output y) to one +1 bit from the bench transmitter, through pads and channel, with that tap at code +15 and the others at 0. It is the lane's own front end (termination, input buffer, delay line at the corner's trims, combiner, gain, and the slicers and comparators that load s and the taps) in a transient up to 20 UI past the latest peak. Past that point the pulse is taken from an AC run out to 1152 UI, so the coupling's tail is part of it. With the codes c_k and the tap weights w_k(c), each tap's DC transconductance at code c over its own at +15, the node carries

.. code-block:: text

   v(t) = sum_k w_k(c_k) * sum_n a_n * p_k(t - n * UI)

Past 1152 UI each tap's tail is continued by one pole whose time constant takes the pulse's sum to zero, because the coupling passes no DC. The poles sit at 3800 to 5900 UI at tt.

Lane for the loops
------------------

model/link.py steps the lane one 32-UI word at a time for the codes the logic drove in that word. Data sample i of word w is taken at m * PERIOD + phi (plus the measured odd-slicer skew for odd i), with m = 16 w + i // 2, and phi is the data interpolator's measured phase at its code, unwrapped so that the recovered clock can follow any ppm. The measured phase per code includes each clock's offset in the lane's own load and the slicer's aperture. The transmitter launches bit n at start + n * UI_tx + j(t), with UI_tx = UI / (1 + ppm 1e-6) and j(t) the sinusoidal jitter, which is taken at the sampling instant. Gaussian noise and a static offset are added at s before each decision.

Once every 16 UI the comparator samples are formed as the lane forms them: hi and lo compare s with plus and minus R = code * 300 mV / 31, and each tap-sign bit is the sign of that tap's full-code part of s. The comparators' lags, where the bench measures them, enter here: a late isolation stage hands its comparator the tap as it was earlier, and a late strobe reads s later.

Comparator offsets
~~~~~~~~~~~~~~~~~~

Each comparator can carry an input-referred offset of its own. hi fires for s above R + v_hi and lo for s below −R + v_lo. Tap k's sign bit is

.. math::

   b_k = \operatorname{sgn}\big((-1)^{c} (p_k + u_k) + v_k\big)

where p_k is the tap's full-code part of s, u_k the tap's own DC offset after its offset loop, v_k the offset of the swap, isolation stage and sign comparator, and c the chop state of the sample (0 and 1 on the two samples of a word, in an order set per die). The logic receives b_k and c and takes b_k XOR c, so v_k changes sign from one sample to the next while u_k does not. Offsets at x_k are referred to p_k through the tap's gain from x_k to s at code +15, the median of the AC responses' ratio from 150 MHz to 1 GHz in the pulse run (7.5 at tt and 3.8 at ss).

The logic bench and the model bench at ss run dies whose offsets are drawn from fixed seeds as standard normals times a 3σ bound over 3: 22.5 mV for a modulus comparator (a third of R/2 at the reset code, the bound of the cmp bench's row), 20 mV for a tap-sign path at its tap (the bound of its row) and 10 mV for a tap's DC offset (the bound of the delay_mismatch bench's offset row). Two more dies put hi 3σ below R and lo 3σ above −R, which pulls the settled \|s\| down, with every tap-sign and tap offset at +3σ or at −3σ. Further cases put the modulus comparators' common offset at ±3σ and each comparator alone at ±3σ.

The logic runs unchanged in Icarus with LATENCY = 4 words, and every word's tap and interpolator lines are decoded and fed back to the model. The lock time is the first word at which the logic asserts locked, from reset release.

Statistical eye
---------------

model/stat.py forms the error rate at one sampling instant t of the bit it decides. The cursors h(t + i UI) of the combined pulse split into the main cursor c_m, large cursors (above 0.1 mV) and small ones. Symbols are taken as independent and equally likely, so the large cursors' sum has the distribution of the convolution of their two-point distributions, which is formed on a 50 µV grid with each cursor split between its two neighbouring bins. The small cursors and the one-pole tails join the noise as a variance:

.. code-block:: text

   sigma^2 = sigma_noise^2 + sum_small c_i^2 + sum_k,l g_k g_l T_k T_l / (1 - q_k q_l)
   P(error | +1) = sum_v P(isi = v) * Phi(-(c_m + v + offset) / sigma)
   P(error | -1) = sum_v P(isi = v) * Phi(-(c_m - v - offset) / sigma)
   BER(t) = (P(error | +1) + P(error | -1)) / 2

where g_k is tap k's weight, T_k its first tail cursor and q_k its pole. Any 31-bit window of PRBS31 holds every pattern but one exactly once, so for cursors up to 31 UI apart independent symbols are the data's own statistics. For cursors further apart independent symbols allow runs longer than PRBS31's 31, so the eye is pessimistic there.

The logic's run after lock gives, for every word, the tap codes in force and the positions of the even and odd data samples in their bits. Each set of tap codes that the logic held makes one pair of half-rate slicers, weighted by its share of the words, with the spread of its own words' positions about their mean. That spread is the CDR's phase distribution with the interpolator's measured steps, the loop's dither and the ramp at ±100 ppm. It is convolved with the 300 fs rms Gaussian clock jitter, and the rate at a shift x of every sampling instant is

.. code-block:: text

   BER(x) = sum_sets share * sum_slicers 1/2 * sum_d P(d) * BER(mean + x + d)

Rates are computed on a 1 ps grid and their logarithm is interpolated to the 0.1 ps grid of the positions and jitter. The timing margin is the width of the span of x around zero in which BER(x) stays below 1e-12, and the eye height is twice the level that a +1 falls below at 1e-12, at the CDR's own positions with the jitter and without the offset.

Jitter tolerance
----------------

The logic is run from reset at 0 ppm with sinusoidal jitter at 10 MHz, on the amplitudes 0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.8 and 1.0 UIpp. An amplitude is tolerated when the lane locks, the PRBS31 checker counts no error after lock, and the bathtub formed from that run's positions has a margin above zero. The search starts at the stretch row's 0.3 UIpp. From a tolerated start it rises until the first amplitude that is not tolerated and prints the last one below it, and from a start that is not tolerated it falls until the first tolerated amplitude and prints that one (0 if none is). Every amplitude below a tolerated one is taken to be tolerated as well, and is not run.

Comparator lags
---------------

``make strobe`` runs the logic on the model at 0 ppm with the modulus strobe, and then the tap-sign comparators, late by each of 0 to 80 ps (tools/strobe_lag.py). On the blocks of a model bench run at tt on 2026-12-21, made before the gain stage's offset loop was reworked, it gave:

.. list-table::
   :header-rows: 1

   * - Lag (ps)
     - modulus strobe late
     - tap-sign comparators late
   * - 0
     - locked, taps 9, −4, 4, −2
     - locked, taps 9, −4, 4, −2
   * - 10
     - locked, taps 9, −1, 1, −1
     - locked, taps 9, −3, 3, −2
   * - 20
     - locked, taps 11, 1, 0, −1
     - locked, taps 9, −4, 3, −2
   * - 30
     - locked, taps 11, 1, 0, −1
     - CMA time-out
   * - 45
     - locked with 87 PRBS31 errors after lock
     - CMA time-out
   * - 62.5
     - locked with 226 PRBS31 errors after lock
     - CMA time-out
   * - 80
     - locked, taps 10, −4, −2, −1
     - CMA time-out

A late strobe moves the taps from the first 10 ps and breaks the data from about 45 ps, and late tap signs stall the adaptation from about 30 ps. The strobe sits within 0.6 ps of dck_p and the isolation stages within 15 ps of the tap-to-s latency (datasheet, section Ports), and the model bench hands the measured isolation lag to the model's comparators.

Inputs and where they come from
-------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Input
     - Simulation at the corner
   * - pulses at s and y, per tap
     - transient of the front end through pads and channel, with the AC response's tail to 1152 UI
   * - tap weights
     - DC transconductance of every tap at every code (the ffe bench's tap table)
   * - sampling phase per code
     - the interpolator sweep of every code, the clock offsets in the lane's load, and the slicer's aperture on the lane's own clock edge. The clock offsets are simulated as the lane is, from behavioural clock sources that set no breakpoints at the lane's step limit, against the sweep at one code. The sweep runs from behavioural clock sources at a 3 ps limit, so a delay that its step puts on every code cancels in the offsets
   * - noise at s
     - .noise of the front end at the codes, KLU off, integrated from 1 kHz to 100 GHz and split by instance into the line, input buffer, delay line, combiner and gain, and the slicer's own part: its input pair's input-referred density at the start of evaluation seen through a rectangular window as long as its integration time (17.6 ps at tt)
   * - offset at s
     - the data-path offset with its loop closed over the ffe bench's seeds, and the slicer's trip point over the slicer bench's seeds, summed in root-sum-square and taken at 3 sigma
   * - power-up
     - transient of the front end, delay line, combiner and gain from the bias current's step until every offset and servo loop is within 1 mV of its final value
   * - clock jitter
     - the bench clocks' 300 fs rms, with the clock path's own in root-sum-square: each stage from the clock receiver to the gate that drives the slicers, its noise at its output from .noise at the crossing over its slew there
   * - comparator lags
     - the isolation stage's latency less the tap-to-s latency, from a step through both paths, averaged over a rising and a falling step

The noise of the Link for the loops is the noise at s with the reset taps, and its offset the same 3-sigma offset, so the CDR's positions carry them.

Power-up
--------

The power-up run steps the bench's bias current from zero with a 100 ps edge and follows every loop of the front end, delay line, combiner and gain (the data-path offset loop at s, its filter, the sections' delay servos and offset filters) until each stays within 1 mV of its operating point with the bias on. After a 100 ns turn-on the run goes on in 10 µs windows, each started from the last one's node voltages, and stops after the first window in which every loop stays within a quarter of that band, at 150 µs at most. The deck carries the mismatch of the ffe bench's seed 1, because without mismatch the offset loops have nothing to correct. The sequencer does not wait for the analog loops. The model adds the power-up settling time to the logic's worst lock time of the three ppm cases from reset release, and model.lock_us is that sum. The powerup bench runs the same power-up alone, and its row holds the settling to 25 µs, the share of the 40 µs lock time that the logic's worst lock of about 14 µs leaves.

Figures
-------

The timing margin, eye height, noise, offset, jitter, power-up and lock time at each corner are in the datasheet (section Timing margin and jitter (model)).

What the model leaves out
-------------------------

The clock path's jitter is the root-sum-square of its stages, as if each passed its edge on unchanged, and its flicker part is counted as random although the CDR tracks it. Noise in the decisions of the edge slicers and the comparators is the same Gaussian noise at s as in the data slicers. The comparators of the Link have no hysteresis, and their offsets are drawn at the rows' bounds rather than from the measured spread at each corner. The offsets are static, and the swap's own charge injection is not modelled. The power-up run uses one mismatch seed. Duty-cycle and quadrature errors enter only through the measured phase per code. The channel's crosstalk, supply noise and the transmitter's own jitter are not modelled.

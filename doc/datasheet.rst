laurel-blind receive lane
=========================

laurel-blind receives 16 Gb/s NRZ on the host-facing side of an optical module's retimer. The line is terminated in 50 Ω a side and AC-coupled inside the lane. A degenerated input buffer feeds a four-tap continuous-time feed-forward equaliser, whose taps 1 to 3 come from a delay line of three one-UI sections. A gain stage drives StrongARM data and edge slicers, which two phase interpolators clock from the 8 GHz quadrature clocks. A latch deserialiser delivers 8 data and 8 edge bits at 2 GHz with a recovered 2 GHz clock. The taps are meant to adapt blindly by sign-sign constant modulus in the logic, which is not built yet.

This is a pre-layout design. Every transistor figure comes from the schematics with estimated wire loads (0.15 fF a local net) and junction areas, and no figure comes from an extracted layout.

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
   * - pid_therm0 to pid_therm15, pid_quad0 to pid_quad3
     - in
     - data interpolator thermometer and one-hot quadrant
   * - pie_therm0 to pie_therm15, pie_quad0 to pie_quad3
     - in
     - edge interpolator, at the data code plus 16 modulo 64
   * - d0 to d7, e0 to e7
     - out
     - data and edge bits at 2 GHz, bit 0 earliest
   * - clk2g
     - out
     - recovered 2 GHz clock

The interpolator code counts up in its thermometer in even quadrants and down in odd ones, so each code step moves one unit. The comparator outputs of the adaptation (cma_hi, cma_lo, cma_sx, cma_d, cma_valid) and the modulus level input are not built yet.

Lane at each corner
-------------------

The lane bench measures each tap's pulse response and the interpolator's phase per code at the corner, finds the codes with the model's first-cut loops, and then runs the whole transistor lane on 64 settling bits and 256 checked PRBS7 bits. The codes below are those it found, and the figures those it printed (`signoff sim signoff/lane.toml lane --corner C`, 2026-12-20).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - tap codes (0 to 3)
     - 9, −3, 3, −2
     - 13, −6, 6, −4
     - 9, −4, 4, −2
   * - data interpolator code
     - 9
     - 60
     - 50
   * - model eye height at the combiner output (mVppd), model
     - 112.1
     - 100.2
     - 117.8
   * - model eye width (UI), model
     - 0.821
     - 0.758
     - 0.835
   * - edge vote balance in the lane (%)
     - −14.1
     - 35.9
     - 4.7

The error count, eye, energy and the block figures are in the results table of the README. The eye at tt is in doc/plots/eye_tt.png. With every wire load doubled the slow corner's eye reads 116.0 mVppd and 0.746 UI.

Not yet available
-----------------

The logic (gearbox, adaptation, CDR filter, PRBS checker, registers and sequencer), the adaptation comparators and the model's statistical eye are not built. The lock time, the timing margin at an estimated 1e-12 and the jitter tolerance are therefore not stated. The delay sections miss their trim window when loaded by the combiner, and the open items are listed in signoff/pending.

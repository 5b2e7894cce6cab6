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

The interpolator code counts up in its thermometer in even quadrants and down in odd ones, so each code step moves one unit. The comparator outputs of the adaptation (cma_hi, cma_lo, cma_sx, cma_d, cma_valid) and the modulus level input are not built on transistors yet.

Each delay section is five resistively loaded, source-degenerated stages. Its 3-bit trim switches binary load capacitors (1.8, 3.6 and 7.2 fF a side in every stage), about 4 ps of section delay a step at tt, and a servo holds the section's DC gain at one through the degeneration at every code. The committed codes are 3 at tt, 0 at ss and 7 at ff for all three sections. At the eight crossings of the transistor corners with the passives at ±15% some code puts every section within 62.5 ps ±10%, and no code latches a stage (the crossed corners document).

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
   * - tap0 to tap3, trim1 to trim3, pid_*, pie_*, mod
     - out
     - the lane's control lines, from one flop bank on clk500
   * - locked, failed, cause[2:0]
     - out
     - lane status, cause 1 no signal, 2 CDR time-out, 3 CMA time-out, 4 tap at a rail

After reset the sequencer loads the trims and the modulus level from the registers and holds the taps at +12, 0, 0, 0 while the CDR acquires. Adaptation then runs with the CDR, and the lane is locked when both loops have settled and the samples show binary data. The loop latency from a word on rx_data to the interpolator step its votes cause is four words (parameter LATENCY), and the proportional step is an eighth of an interpolator step. Yosys maps the logic to 5372 generic cells with no latch (``make rtl``). The logic bench runs nine cases with the RTL in Icarus as the controller of the model at tt, and all nine ended as expected: PRBS31 at −100, 0 and +100 ppm and a start across the interpolator's wrap locked in 7.19 to 13.85 µs with no PRBS31 error in the 1026 words after lock, and zero input, a stuck transmitter, noise alone and the modulus register at zero and at full scale failed with their cause codes and frozen taps (`signoff run signoff/lane.toml`, 2026-12-21).


Lane at each corner
-------------------

The lane bench measures each tap's pulse response and the interpolator's phase per code at the corner, runs the logic in Icarus on the model at 0 ppm with the deck's own launch time, and then runs the whole transistor lane on 64 settling bits and 256 checked PRBS7 bits with the codes the logic ended on. The model bench runs the logic at −100, 0 and +100 ppm and prints the worst lock time. The codes below are those the logic found, and the figures those the benches printed in a whole `signoff run signoff/lane.toml` on 2026-12-21. A run of 256 bits shows that the eye is open and says nothing about an error rate of 1e-12.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - tap codes (0 to 3), logic on the model
     - 9, −3, 3, −2
     - 14, −6, 6, −3
     - 9, −4, 4, −2
   * - data interpolator code, logic on the model
     - 9
     - 60
     - 50
   * - PRBS7 bit errors / bits compared, transistors
     - 0 / 256
     - 0 / 256
     - 0 / 256
   * - eye height at the combiner output (mVppd), transistors
     - 113.8
     - 127.5
     - 110.2
   * - eye width (UI), transistors
     - 0.871
     - 0.829
     - 0.862
   * - eye height (mVppd), model
     - 117.6
     - 120.5
     - 113.3
   * - receiver energy (pJ/bit), transistors
     - 0.937
     - 0.850
     - 1.040
   * - worst lock time of the three ppm cases (µs), model
     - 13.85
     - 10.78
     - 10.78
   * - edge vote balance in the lane (%), transistors
     - −42.2
     - 25.0
     - 0.0

With every wire load doubled (0.3 fF) the slow corner's eye reads 130.1 mVppd and 0.814 UI in the same run.

The lock time runs from the release of reset with the bias, the offset loops and the trims already settled, and the model assumes a data-path offset of +15 mV and 3 mV rms of noise at the slicer input. The eye at tt in doc/plots/eye_tt.png comes from a lane run of 2026-12-20, before the delay trim was reworked, and has not been drawn again.

Not yet available
-----------------

The adaptation comparators are not transistors yet, and the model's statistical eye is not built, so the timing margin at an estimated 1e-12 and the jitter tolerance are not stated. The logic has not been through the OpenROAD flow. The edge votes of the transistor lane are off balance at tt and ss on the logic's interpolator code, and the open items are listed in signoff/pending.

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

The crossings were run on 2026-12-21 with ``CROSSED_WORKERS=3 make crossed`` (three runs at a time, because the fourth core carried the tt run of the delay bench), on the schematics with estimated wire loads. ff_passives_115's delay run was repeated on the same day with the same ``signoff sim`` command after the fix described under the failures below, and the summary was then rewritten with ``python3 tools/crossed.py --summary``. The other delay runs predate the last two changes to the bench's latch verdict, so their own verdicts (exit 1 at five crossings) count untimed long codes as stopped sections. The summary judges latching from the printed probe figures in the same way as the bench does now. Each delay is the section's delay at the code nearest 62.5 ps, and the step is the largest step between adjacent codes of which one lies within 56.25 to 68.75 ps.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Devices, supply, temperature, passives
     - Codes (sections 1, 2, 3)
     - Delays (ps)
     - Step by the window (ps)
     - Probe gain at 60 mV
     - Largest hold (mV)
     - Boost at the corner's code (dB)
   * - tt_passives_085
     - tt, 0.70 V, 25 °C, −15%
     - 7, 7, 7
     - 62.30, 59.26, 59.80
     - 4.01
     - 0.967 to 0.976
     - 0.13
     - 14.57
   * - tt_passives_115
     - tt, 0.70 V, 25 °C, +15%
     - 0, 1, 0
     - 60.71, 64.72, 64.15
     - 6.03
     - 0.989 to 1.005
     - 4.55
     - 13.16
   * - ss_passives_085
     - ss, 0.665 V, 110 °C, −15%
     - 7, 7, 7
     - 62.60, 59.52, 64.31
     - 5.88
     - 0.951 to 0.961
     - 0.07
     - 14.89
   * - ss_passives_115
     - ss, 0.665 V, 110 °C, +15%
     - 0, 0, 0
     - 62.99, 61.64, 65.21
     - 6.26
     - 0.980 to 0.995
     - 5.13
     - 14.89
   * - ss_cold_passives_115
     - ss, 0.665 V, −10 °C, +15%
     - 0, 1, 0
     - 60.76, 64.45, 63.74
     - 6.23
     - 0.963 to 0.977
     - 4.37
     - 12.62
   * - ff_passives_085
     - ff, 0.735 V, −10 °C, −15%
     - 7, 7, 7
     - 62.15, 59.21, 59.39
     - 2.85
     - 0.991 to 0.997
     - 0.22
     - 13.74
   * - ff_passives_115
     - ff, 0.735 V, −10 °C, +15%
     - 1, 1, 0
     - 64.17, 64.64, 60.11
     - 6.06
     - 1.043 to 1.066
     - 4.55
     - 11.92
   * - ff_hot_passives_085
     - ff, 0.665 V, 110 °C, −15%
     - 6, 7, 6
     - 61.50, 59.89, 61.19
     - 6.54
     - 0.983 to 0.991
     - 0.12
     - 16.43

Some code puts every section within 56.25 to 68.75 ps at every crossing, and no code latches a stage. On the fast crossings the longest codes are needed and leave sections 2 and 3 about 3 ps inside the lower limit. On the slow crossings the shortest codes are needed, and the steps next to the window reach 6.0 to 6.3 ps, at the edge of a tenth of a section, and 6.5 ps at ff_hot_passives_085.

The probe gain is a secant gain at 60 mV. At ff_passives_115 it reads 1.043 to 1.066, above the 0.95 to 1.05 of the section gain rows. There the triode runs in weak inversion, and its conductance grows with the swing, so the gain expands with amplitude (a secant at 60 mV of 1.03 to 1.07 times the small-signal gain was seen at this crossing during the design). The small-signal gain at this crossing's own codes was not read, so the servo's accuracy there is not shown by this run. The boost falls below 12 dB only at ff_passives_115 (11.92 dB), where the committed ff code 7 runs the sections far beyond 62.5 ps, and code 6 already gives 12.07 dB.

The figures of the delay bench at the committed codes of each transistor corner are listed below. They come from the same runs, and at ss_passives_115 and ff_passives_085 the crossing is the locked ss and ff corner itself.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Section gains
     - Secant over small-signal gain at 60 mV
     - 1 dB compression (mV)
     - Noise at x1 (mV rms)
     - Line current (mA)
   * - tt_passives_085
     - 1.003, 1.006, 1.007
     - 0.967
     - 107.4
     - 1.35
     - 9.67
   * - tt_passives_115
     - 1.005, 0.996, 0.877
     - 0.992
     - 220.1
     - 1.35
     - 9.27
   * - ss_passives_085
     - 0.992, 0.994, 0.994
     - 0.956
     - 98.1
     - 1.58
     - 9.10
   * - ss_passives_115
     - 1.022, 1.025, 1.010
     - 0.969
     - 111.9
     - 1.59
     - 8.55
   * - ss_cold_passives_115
     - 0.981, 0.983, 0.970
     - 0.990
     - 165.8
     - 1.37
     - 8.45
   * - ff_passives_085
     - 1.005, 1.010, 0.989
     - 0.993
     - 172.5
     - 1.21
     - 10.02
   * - ff_passives_115
     - 1.005, 0.900, 0.519
     - 0.933
     - 336.4
     - 1.21
     - 9.74
   * - ff_hot_passives_085
     - 1.029, 1.033, 1.014
     - 0.955
     - 96.7
     - 1.40
     - 9.76

At tt_passives_115 the committed tt code 3 runs the sections near 80 ps, and section 3's gain reads 0.877 because its output has not settled within the 0.45 ns holds of the gain sweep. The probe gain of the same section at every code, which holds each level for 0.6 ns, reads 0.989 to 1.005. ff_passives_115 at the committed ff code 7 is further off still (section 3 reads 0.519), and there the main PRBS run could not time the sections, so that crossing prints no delay_short or delay_long.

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

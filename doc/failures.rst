Design failures
===============

Each entry is a design that failed in simulation, with its cause and the fix taken.

Channel
-------

Plain lumped RLGC ladder
   The dispersion of lumped LC sections needed about 2000 sections on the 3 ns line to bring the pulse error to 2.5% (300 sections gave 34%, 1200 gave 5.7%), and a 2000-section coupled ladder took 254 s of ngspice for 20 ns. Lossless transmission-line segments now carry the inductance and high-frequency capacitance, and the losses are lumped between them.

Notches from evenly spaced loss lumps
   Each lump held the skin reactance and the extra dielectric capacitance, and evenly spaced lumps reflected in phase near multiples of 1/(2 × segment delay), which made a 1.5 dB notch at 7 GHz with 50 segments. Moving 1.1% of the line inductance into each lump matches it at 8 GHz, and 16 segments then keep the pulse within 0.9% of the continuous line.

Lumping error above 8 GHz
   The 16-segment ladder loses 0.12 dB more than the continuous line at 8 GHz, about 0.7 dB more at 12 GHz and 2 dB more at 20 GHz, with a ripple every 2.64 GHz. This is accepted because the loss row is read at 8 GHz and the pulse test holds within 2%; 24 segments would cut the error to 0.34 dB up to 12 GHz at 1.5 times the run time.

Input buffer
------------

Long runs grew 21% at a 0.5 V input common mode
   With vcm_in at 0.5 V a long run reached 78 mV at x0 against 65 mV for a linear stage, because the falling side's source followed its gate down and left its tail only 70 mV of drain voltage. vcm_in was raised to 0.63 V and the input pair moved to slvt devices, which brings the long run to 2% below linear.

Peak at 19 GHz with resistor loads alone
   The output pole sat above 100 GHz, so the degeneration zero peaked far above 8 GHz. 180 fF load capacitors and a retuned source capacitor put the peak at 10.3 GHz at tt.

Front-end bench measurement windows
   At ss the last bit of the 31-bit droop window caught the next edge, and ngspice wrote repeated time stamps at its default 9 digits. The window now ends at bit 30 and the transient decks set numdgt to 14.

Combiner and gain stage
-----------------------

Load conductance moved with the codes
   A PMOS load under common-mode feedback cut tap 0's gain from 3.49 to 2.26 when tap 1 went to −12, because the PMOS output conductance grows with its current. The PMOS now carries a fixed current and a servo-driven sink takes what the taps leave, with a booster beyond a code sum of about 22.

Idle pairs shorted the outputs
   With slvt pairs, x at 0.67 V and y at 0.51 V, the pairs of idle bits conducted between yp and yn through their floating sources and the gain fell from 3.3 to 0.7. The pairs are lvt, which holds the gain within 4% for x from 0.50 to 0.62 V.

Switch drops starved the tails
   Bit switches the size of the tails dropped 44 to 77 mV and left the tails at 0.12 V. The switches are four times wider than the tails.

Common-mode servo too weak, then ringing
   A single-stage servo let y move 9 mV with the codes, which moved tap gain by 4%. Its two-stage replacement rang, and a 3-step code change dipped y by 145 mV, until a 10 kΩ nulling resistor brought the dip to 15 mV with no ringing at every corner.

Combiner gain falling at ss
   With every tail of the combiner on vbn, the gain from x0 to s at tap 0 code 15 was 7.52 at tt, 3.82 at ss and 11.26 at ff (comb_gain 3.00, 1.79 and 4.34 times gain_gain 2.51, 2.13 and 2.59), and the model bench ended with tap 0 at 13 at ss. The load's PMOS sources sit in triode (saturation voltage 175 mV against a 163 mV drop at tt, 238 mV against 155 mV at ss) and give about four fifths of the load conductance, which grows faster with current than the pairs' gm. The gain therefore falls as the current rises, from 4.33 with a 30 µA reference to 3.00 at 50 µA and 1.73 at 100 µA at tt. A constant-gm bias raises the current where the devices are slow and hot and would have lowered the gain at ss further, so none was built. Each tap and the load now take their tails from a reference of their own, a resistor from vdd into a 16-fin diode, whose current falls with slow devices, a low supply and high resistors. With 1.9 kΩ the gain from x0 to s is 7.47, 4.46 and 9.13 and the model bench ends with tap 0 at 9, 11 and 10 at tt, ss and ff (ffe and model benches, schematic, 2026-12-22). The reference barely follows the temperature (159 µA at −10 °C and 163 µA at 110 °C on a tt die), and that die's gain from x0 to s is 9.34 at −10 °C and 4.58 at 110 °C, so most of what remains at ss is the junction temperature (the ffe bench's combiner deck at tt with only the temperature changed, schematic, 2026-12-22).

Combiner bandwidth lost to a higher gain
   With the references at 2.2 kΩ the gain from x0 to s was 8.14, 4.77 and 10.00 at tt, ss and ff, but the combiner's bandwidth fell to 14.80 GHz at tt and 14.25 GHz at ss (16.37 and 18.89 GHz on vbn). The model bench ended with tap 0 at 9, 11 and 9, and its worst timing margin fell to 0.239 UI at tt and 0.238 UI at ss, against 0.320 UI at ss on vbn in the same bench, because the slower pulses leave more ISI at the best tap set (a peak-distortion opening of 0.667 of the main cursor at ss against 0.709 on vbn). At 1.9 kΩ the bandwidth is 16.50 and 15.60 GHz and the margin 0.325 UI at tt and 0.284 UI at ss, with tap 0 still at 11 at ss (ffe and model benches, schematic, 2026-12-22).

Combiner gain spread by the source mirror
   With the tails on their own references at 2.2 kΩ, the gain from x0 to s spread by 16.5% (one sigma) over mismatch seeds 1 to 10 at tt, against 11.8% with the tails on vbn, because the taps' and the load's currents no longer share one reference. Drawing the mismatch on one group of devices at a time gave 15.8% for the sources' reference pair alone (Npt of 8 fins and the 13-fin PMOS diode Npd), 5.7% for the servos and the negative capacitance pair, 5.4% for the references and 3.1% for the bias cell. Npt and Npd are now four times larger at the same current densities, which brings the whole spread to 10.0% at 1.9 kΩ, of which the pair gives 7.4% (the ffe bench's offset decks drawn the same way with the gain measured at 100 MHz, schematic, 2026-12-22).

Load out of current above 20 code units
   The load's PMOS sources carried a fixed 1.8 mA a side at tt, enough for about 20 code units in all (the sum of \|code\| over the four taps), and above that the sink was empty and a 60-fin booster on y could not make up the rest. With every tap at 15 y fell to 210 mV at tt and tap 0's gain from x0 to y to 0.058, and at (15, −15, 15, 0) to 326 mV and 0.55 (the ffe bench's combiner deck run on its own over these code sets, schematic, 2026-12-22). The booster now lowers vpb through a mirror (Nbx, Nbd, Nbv), so the sources themselves follow the taps, and it engages 48 mV below the target. The ffe bench reads y at 0.537, 0.492 and 0.487 V at tt for the flattest code, the strongest code and every tap at 15, 0.510, 0.469 and 0.457 V at ss and 0.564, 0.517 and 0.512 V at ff. On a tt die at 110 °C at (13, −7, 9, −9) y sits at 490 mV (the same deck with only the temperature changed). The booster no longer loads y, so the flattest code's bandwidth rose from 16.6 to 17.3 GHz at tt.

Load gain at the largest code sum
   Holding y does not hold the gain. At 160 mV across, a source's conductance grows faster than its current: one 400-fin lvt PMOS carrying 5 mA has 20 mS, and even 3200 fins have 6.7 mS, at about 0.038 fF of drain capacitance a fin (device decks at tt, 2026-12-22). With every tap at 15 the taps draw 4.5 mA a side at tt and their own pairs add 1.5 mS a side, so tap 0's gain from x0 to y falls to 0.348, 0.340 and 0.357 of its gain alone at tt, ss and ff (ffe bench, schematic). The ffe bench puts the taps' superposition error at 69.9%, 69.7% and 69.8% with every tap at 15 and at 14.5%, 17.7% and 14.3% at the strongest code, where the previous load gave 13.4% at tt, because each active bit's pair adds capacitance on y and the bandwidth at the strongest code is 13.8 GHz against 17.3 GHz at the flattest. Other loads were run at tt with the same deck and dropped. A 240-fin booster on y let y fall to 443 mV at the largest sum, with a gain of 1.44, and cost the flattest code 1.9 GHz of bandwidth. A booster on vpb that engaged 15 mV below the target held y within 20 mV but cut the strongest code's gain from 3.03 to 2.31, because the sources then ran deeper into triode. A cross-coupled slvt pair on y whose tail followed the booster current (32 or 48 fins, tails of 64 to 192 fins) gave 0.94 to 1.25 at the largest sum, but overshot to 3.34 to 4.02 at the strongest code with 8.9 to 11.2 GHz of bandwidth, since the pair's transconductance rises with its current more slowly than the sources' conductance. Not mended. A full range of code sums at a held gain needs more headroom above y than 160 mV, or a bound on the code sum in the logic.

Code sum bounded in the logic
   The logic now holds every tap move that would take the sum of \|code\| above SUM_LIMIT (27 at reset, the strongest code's own sum), so the largest code sets that reach the combiner are (7, −7, 7, −6), (7, 7, 7, 6) and the strongest code. At these sets the ffe bench (schematic, tt, ss and ff, 2026-12-22) puts y's common mode 44.5, 40.4 and 46.9 mV below the flattest code's, lowest at the strongest code, and the worst of tap 0's gains against its gain alone at its own code at 0.970, 0.878 and 1.033. The superposition error is 16.4%, 19.3% and 16.7% at (7, −7, 7, −6) and 14.5%, 17.7% and 14.3% at the strongest code. At ss the strongest code itself leaves tap 0 at 0.904 of its gain alone, and the bound cannot mend that because the code must stay reachable. Not mended at ss. The logic bench at tt (model of the schematic, 2026-12-22) reached a code sum of 27 on die_4 and 26 on die_3, two of the dies with comparator offsets, with no move held, so the limit leaves no margin on those dies. The bound held moves only in stuck_line, which adapts on a dead line until its CMA time-out.

Code-sum bound reached on a tt die at 110 °C
   On a tt die at 110 °C and 0.70 V on the tt codes, where the adaptation had found (13, −7, 9, −9) before the bound, every ppm case of the model bench reached the limit of 27 and had moves held (code_sum_max 27, code_sum_held 3, model of the schematic, ``signoff sim signoff/lane.toml model --corner tt`` at 110 °C, 2026-12-22). The taps settled at (14, −6, 5, −2) at 0 ppm and (14, −5, 4, −4) at ±100 ppm, every case locked with no PRBS31 error, and the timing margin was 0.433 UI with a model eye of 118.9 mV. Tap 0 at 14 misses the tap 0 headroom row (at most 12), because the bound leaves tap 0 to make up the gain that the delay line loses with heat. The cause is the delay line's gain loss with heat, and a higher limit would bring back the combiner's own gain loss, so the limit stays at 27. Not mended.

Path gain spread over the ranges
   The combiner deck of the ffe bench (flattest code, gain at 100 MHz), run on the committed cells at seven conditions, put the gain from x0 to s between 2.995 and 9.34 against 7.47 at tt and 25 °C. The combiner gave 1.79 to 3.52 and the gain stage 1.67 to 2.70, so both stages carried the spread. The lowest figures came with the devices hot and the resistors 15% low: 2.995 on the ss die (1.79 times 1.67) and 4.20 on the ff die at 110 °C and 0.665 V. At a fixed current and drain voltage the load's sources go deeper into triode with heat (3.44 mS at −10 °C, 4.77 mS at 110 °C on a tt die, both at 1.81 mA), while the taps' gm per ampere falls from 13.2 to 10.5 per volt. The gain stage's tail follows vbn, a fixed bench current, into a resistor load, so its gain falls with heat and with the resistors (ffe combiner deck run on its own at each condition, schematic, 2026-12-23).

Target for y from the sources' own vsg
   The first attempt held y a follower's vsg below the sources' vsg in place of a ratio of vdd. A copy of the source diode (16 fins at the load's density) fed a 64-fin lvt follower from a 4-fin copy of a source, so the sources kept their distance from saturation as the heat rose. The combiner then read 2.43 to 3.39 against 3.26 at tt and 25 °C, but y sat at 0.456 V on the ss die and fell to 0.421 V at the strongest code, where the lvt pairs kept 0.175 V of drain voltage and their output conductance rose from 0.41 to 0.62 mS a device. Tap 0's gain at the code-sum limit over its gain alone fell to 0.680 at ss, and with the gain stage unchanged the path read 4.05 against 8.20 on the ss die with the resistors low (0.494). Dropped (combiner deck at seven conditions on an edited copy of the schematic netlists, 2026-12-23).

rvt pairs and source current for the code-sum limit
   The second attempt moved the taps' pairs to rvt, which puts their common source about 0.07 V lower and leaves them 0.25 V of drain voltage with y near 0.44 V at ss. Npt went from 32 to 40 fins, so the sink kept current at the strongest code and y stayed within 1 mV of its target at every condition, and the follower took its gate from vpb itself. The combiner held 2.21 to 2.77 against 2.69 at tt and 25 °C, and tap 0's ratio at the code-sum limit read 0.938 to 0.968. The gain stage, still on vbn, read 1.65 on the ss die with the resistors low against 2.52 at tt, so the path reached only 0.540 of its tt figure there, and the combiner drew 5.82 mA against 4.79 mA at tt. Dropped (combiner deck at seven conditions on edited netlist copies, 2026-12-23).

Gain stage on a beta multiplier at the pair's density
   The third attempt added the second attempt's combiner to a gain stage whose 36-fin tail copied a slvt beta multiplier (16 and 128 fins over 2 kΩ) running at the 48-fin pair's density. The gain stage then held 2.09 to 2.34 over temperature and the ff dies, but read 1.69 on the ss die with the resistors low, where its tail sat at 0.18 V and carried 321 µA against the 427 µA that its diode asked, and the core's gm times its resistor fell to 0.82 of the tt figure. The path read 0.637 of its tt figure there. Dropped (combiner deck at seven conditions on edited netlist copies, 2026-12-23).

Held path gain, withdrawn after the whole run
   These cells held the path gain within −21% and +5% of its tt figure at the seven conditions. The target for y is vpb plus the vsg of a 160-fin rvt follower fed at about 0.1 µA a fin from a 4-fin copy of a source. Deep in weak inversion its vsg falls faster with heat than the sources', so y sits 0.14 V below vdd at −10 °C and 0.20 V below at 110 °C on a tt die, and the sources' output conductance follows the pairs' gm. The pairs are rvt, Npt has 34 fins, the references are 1.7 kΩ, the common-mode sense is 20 kΩ a side, and the booster engages 3.5k/105.5k below the target (about 20 mV at tt). A step of 10k/112k let y fall 43 to 47 mV at the strongest code and lifted tap 0's gain there by 10% at tt and 16% at ff. The gain stage has a 144-fin pair near weak inversion on 820 Ω, and its 108-fin tail copies a slvt beta multiplier of 32 and 256 fins over 4 kΩ at 0.6 µA a fin, where the core holds gm times its resistor best. The combiner and gain stage draw 5.69 mA at tt against 5.17 mA before (+10%). Figures from the combiner deck at each condition, on the schematic (2026-12-23):

   .. list-table::
      :header-rows: 1

      * - Condition
        - Combiner before, after
        - Gain stage before, after
        - x0 to s before, after
        - Ratio to tt at 25 °C, after
      * - tt, 0.70 V, 25 °C
        - 2.98, 2.46
        - 2.51, 3.02
        - 7.47, 7.44
        - 1.000
      * - tt, −10 °C
        - 3.46, 2.39
        - 2.70, 3.05
        - 9.34, 7.27
        - 0.976
      * - tt, 110 °C
        - 2.14, 2.41
        - 2.12, 2.97
        - 4.53, 7.16
        - 0.962
      * - ss, 0.665 V, 110 °C, passives 1.15
        - 2.07, 2.48
        - 2.13, 2.80
        - 4.41, 6.94
        - 0.933
      * - ss, 0.665 V, 110 °C, passives 0.85
        - 1.79, 2.32
        - 1.67, 2.54
        - 3.00, 5.89
        - 0.791
      * - ff, 0.735 V, −10 °C, passives 0.85
        - 3.52, 2.37
        - 2.60, 3.28
        - 9.13, 7.76
        - 1.042
      * - ff, 0.665 V, 110 °C, passives 0.85
        - 2.10, 2.39
        - 2.00, 2.93
        - 4.20, 7.00
        - 0.941

   The whole ffe bench (``signoff sim signoff/lane.toml ffe``, schematic, 2026-12-23) meets its rows at tt, ss and ff. The boost at the strongest code reads 14.38, 12.18 and 14.53 dB (14.71, 15.12 and 13.78 before) and the flattest code −0.53, −1.07 and −0.41 dB. Tap 0's gain at the code-sum limit over its gain alone reads 0.979, 0.935 and 1.017, y falls 20.7, 10.5 and 22.2 mV there, the superposition error is 12.2, 14.3 and 10.1% at the strongest code, and the path offset is 7.4, 8.3 and 7.5 mV (3σ). The combiner's bandwidth is 18.9, 13.0 and 25.2 GHz (17.3, 16.4 and 19.3 before) and the gain stage's 8.8, 9.1 and 8.7 GHz (9.1, 9.8 and 8.5). The boost at ss has 0.18 dB of margin. It fell because x1 sits at 0.51 V there, where the rvt tails of tap 1 have less drain voltage, so tap 1 at −12 gives 0.771 of tap 0's gain at 15 against 0.826 with lvt pairs, and because the combiner's bandwidth at ss is lower. Tails 1.5 and 2 times wider raised it to 12.44 and 12.66 dB, but let tap 0's ratio at ss fall to 0.90 and 0.89 (boost and combiner decks on edited netlist copies). The delay, cmp, frontend, powerup, model and lane benches were not run on these cells, so the trims, the comparators' trip points with y's new common mode (0.468 V at ss against 0.510 V before) and the gain stage's start-up are not checked.

   The whole sign-off run of commit edaadeb, which carried these cells (``.ci/run`` on a clean clone, 2026-12-23, stopped in its faults phase), missed eye_height at ss (59.65 mVppd against 60), the model bench at ss printed no timing margin, and the trip search's run of the gain stages alone stopped at tt with a time step too small at node sp_lo20h, so the lane, model and logic benches at tt printed no figure. The cells were put back to the design above them (revert commit b5210bd), and the cause of the stop was not looked into. The path gain over the ranges is therefore still open.

Load gain at the code-sum limit under mismatch
   Over mismatch seeds 1 to 10 (every transistor of the bias cell, the combiner and the gain stage, the offset loop closed), tap 0's gain at the code-sum limit over its gain alone read 0.836 to 1.251 at tt and 0.779 to 1.104 at ss, and y's common mode fell by 30.2 to 74.1 mV at the limit, against 0.90 to 1.10 and 60 mV for the die without mismatch (``make booster-mismatch``, commit 625b874, 2026-12-23, schematic). The gain at the limit rises as y falls deeper, because the sources then leave triode, and the depth of that fall is the gap between the sink servo's target and the booster's threshold (48 mV by the reference ladder), which carries the offsets of both servos' 32-fin pairs. The sources' reference mirror moves the gain as well, through the sources' current. Drawing the mismatch on one group of the load at a time on seed 9 at tt gave 57.0 mV and 1.107 for the sink servo, 61.7 mV and 1.081 for the booster and 44.3 mV and 1.040 for the sources and their reference, against 74.1 mV and 1.251 for the whole draw. On seed 9, one group at a time, the sink servo's pair and its mirror added 6.2 and 5.5 mV to the fall and the booster's pair and mirror 9.9 and 7.5 mV, while the 8-fin PMOS mirrors carry twice the threshold sigma of the 32-fin pairs. On seed 7 (0.836) the sources, the sink servo and the negative-capacitance pair with the load's reference each took the ratio to 0.90 to 0.93, and the booster alone left it at 1.035. In scratch copies of the load at tt, both servos' pairs and mirrors four times wider (128 and 32 fins) moved the die without mismatch to a 51.4 mV fall and 1.048, because the sink servo's second stage no longer matched its mirror's density. With that stage (64 fins) and the booster's output device (128 fins) widened with them, the die without mismatch read 44.8 mV and 0.971 as before, and seeds 1 to 10 read 0.843 to 1.159 with falls of up to 61.3 mV, so quieter servos narrow the upper end and leave the lower end, which follows the sources' current.

   A load on commit 8407d08 of a side branch (schematic, 2026-12-24) has both servos' pairs at 512 fins and their mirrors at 256, with the sink servo's second stage at 512 fins and the booster's output device at 1024 to keep their densities. Its reference is a 64-fin diode on 2.0 kΩ with 500 Ω under it, and every tail on vbc is degenerated to the same 80 mV (Npt 128 fins on 250 Ω, the servo tails 8 fins on 4 kΩ, the negative-capacitance tails 48 fins on 667 Ω), so the sources' current follows the resistors' matching more than the thresholds. The bench comb_booster_mismatch on that commit reads 0.911 to 1.085 at tt and 0.959 to 1.059 at ss, with y falling by up to 52.0 and 34.9 mV at the limit. The bench draws thresholds only, so the mismatch of the degeneration resistors is not in these figures. The ffe bench meets every row at tt, ss and ff, with the ratio at 1.026, 1.019 and 0.983, the fall at 44.1, 25.4 and 46.8 mV, the boost at 14.85, 15.21 and 13.89 dB and the flattest code at −0.31, −0.07 and −0.45 dB. The comb_stability bench at ff reads 0.020 mV of hysteresis and no step against the code, and the powerup bench at ss settles in 19.35 µs (all with ``signoff sim`` on commit 8407d08). The cost is the combiner's gain at ss. The wide degenerated reference loses less current at ss than the taps' own references, so the sources carry more of it there, and the combiner reads 1.659 and the path from x0 to s 3.534 at ss against 2.070 and 4.409 for the previous load, with 4.20 mA against 3.65 mA. At tt they read 2.874 and 7.199 against 2.981 and 7.467. The previous load's figures come from the ffe deck run on a netlist copy of it on the same day. The lane, model and cmp benches were not run on commit 8407d08. It was not taken into the design, because it lowers the path gain at ss by 20%, where that gain is already the lowest of the corners and tap 0 ends at 13 against the 12 of its headroom row, and the ss die with the passives at 0.85 fails with tap 0 at its rail at a path gain of 3.0. Not mended: the figure stands on the list of open items.

Wider servos and a wider load reference
   The first attempt at the spread above (commit 88f4b98, schematic, 2026-12-24) put both servos' pairs at 128 fins and their mirrors at 64, with the second stages scaled to keep their densities, and made the load's reference four times wider at the same current (Nref 64 fins on 2.5 kΩ, Npt 128 fins, the servo tails 8 fins and the negative-capacitance tails 48), with no degeneration. The ffe bench met every row at tt, ss and ff, with the ratio at 1.048, 0.986 and 1.051 and the fall at 44.4, 36.8 and 46.9 mV. The bench comb_booster_mismatch read 0.864 to 1.202 at tt and 0.880 to 1.123 at ss, with falls of up to 58.9 and 50.3 mV, so the fall came inside its bar and the gain did not. Drawing the mismatch on one group of the load at a time on seeds 9, 7 and 5 at tt (the same draws, the other devices at zero, by a script outside the project) gave 0.896 to 1.113 for Nref with Npt, 1.017 to 1.093 for Npd, 1.030 to 1.111 for the taps, 1.027 to 1.099 for the sink servo, 1.042 to 1.094 for the booster and 1.033 to 1.056 for the sources themselves, against 1.048 without mismatch. The sinks, the negative-capacitance pair and the bias cell with the gain stage each moved it by 0.005 or less. At a quarter of a tap's density the reference pair runs near weak inversion, where the wider device's lower threshold spread is largely given back in a higher gm per ampere, so the sources' current still spread by several percent. A netlist copy with these servos and the degenerated reference of commit 8407d08 read 0.907 to 1.131 at tt with falls of up to 59.4 mV, with seed 9 high on both servos' offsets, which the 512-fin pairs and 256-fin mirrors then brought to 1.085.

Degenerated load reference at the taps' density
   A reference that keeps exactly the law of the taps' own references would keep the combiner's gain at ss. A netlist copy of the load of commit 8407d08 with Nref at 16 fins on 1.1 kΩ over 800 Ω, Npt at 32 fins on 400 Ω and every other tail on vbc at its old width on the matching resistor read 0.961 at tt without mismatch and 0.877 to 1.053 over seeds 1 to 10, with falls of up to 52.4 mV (booster deck at tt, 2026-12-24). The spread is about that of the load of commit 8407d08, but it is centred 0.065 lower, so its lower end misses the 0.90 bar. The ffe deck at ss on the same copy read a combiner gain of 1.861 and a path gain of 3.966 with the ratio at 0.950, against 1.659 and 3.534 for the load of commit 8407d08 and 2.070 and 4.409 for the load before it, so keeping the taps' law would win back only about half of the path gain lost at ss. It was not drawn in the schematic.

Follower target with a degenerated gain-stage tail
   The third attempt started from what sets each stage's gm·R. In the combiner the load's sources sit in triode near saturation, so their conductance is close to their current over their drain voltage and grows with heat at a fixed current, while the pairs' gm per ampere falls with heat, so the combiner's gain goes as the sources' drain voltage times the pairs' gm per ampere. The gain stage's gain is its pair's gm per ampere times its load drop, and its tail current on vbn does not follow the resistors. Each stage therefore needs a drop that holds against the resistors and grows with heat. The combiner takes the withdrawn design's target for y (vpb plus the vsg of a 160-fin rvt follower fed from a 4-fin copy of a source, rvt tap pairs, Npt of 34 fins, the booster 3.5k/105.5k below the target). The gain stage keeps its load and offset loop but its pair has 96 fins on 640 Ω, and its tail is 384 lvt fins over 220 Ω on vbn. The resistor's drop is the step in vgs from vbn's 10 µA a fin, which grows with heat, so the tail current goes as that step over the resistor and has a single operating point, where the withdrawn beta multiplier could rest in more than one. The gain stage then reads 2.92 at tt against 2.51 before, and draws 0.59 mA against 0.38 mA. Figures from the ffe bench's combiner deck at each condition, on the schematic of commit eb3f3fb (2026-12-23):

   .. list-table::
      :header-rows: 1

      * - Condition
        - Combiner
        - Gain stage
        - x0 to s
        - Ratio to tt at 25 °C
        - y, s (V)
      * - tt, 0.70 V, 25 °C
        - 2.475
        - 2.921
        - 7.23
        - 1.000
        - 0.550, 0.524
      * - tt, −10 °C
        - 2.403
        - 3.080
        - 7.40
        - 1.024
        - 0.567, 0.532
      * - tt, 110 °C
        - 2.413
        - 2.607
        - 6.29
        - 0.870
        - 0.505, 0.506
      * - ss, 0.665 V, 110 °C, passives 1.15
        - 2.468
        - 2.616
        - 6.46
        - 0.893
        - 0.473, 0.456
      * - ss, 0.665 V, 110 °C, passives 0.85
        - 2.294
        - 2.231
        - 5.12
        - 0.708
        - 0.458, 0.480
      * - ff, 0.735 V, −10 °C, passives 0.85
        - 2.396
        - 2.979
        - 7.14
        - 0.988
        - 0.598, 0.585
      * - ff, 0.665 V, 110 °C, passives 0.85
        - 2.391
        - 2.494
        - 5.96
        - 0.825
        - 0.480, 0.491

   The combiner holds within −7% of its tt figure. The gain stage still falls to 0.76 of its tt figure on the ss die with the passives at 0.85, where its supply current rises by 24% over tt but the pair's gm per ampere falls with both the heat and the denser current, so the path reaches 0.708 there against 0.402 before. A tail of 288 fins over 250 Ω with a 72-fin pair on 720 Ω gave the same ratios at a gain of 2.67 at tt, a 48-fin pair gave 0.72 of its tt gain there, a 768-fin tail over 200 Ω with the load at 560 Ω gave 0.75, and a 144-fin pair on 560 Ω gave 0.79 with the combiner's bandwidth at ss down to 12.4 GHz (combiner deck on edited netlist copies). The combiner's bandwidth at ss is 13.1 GHz against 16.4 GHz before, and the gain stage's 13.5 GHz against 9.8 GHz.

   The checks that stopped the withdrawn cells were run on commit eb3f3fb with ``signoff sim`` (schematic, 2026-12-23). The ffe bench meets every row at tt, ss and ff: the boost at the strongest code reads 14.50, 12.44 and 14.57 dB, tap 0's gain at the code-sum limit over its gain alone 0.973, 0.930 and 1.012, y falls 21.0, 11.4 and 22.5 mV there, and the path offset is 8.7, 9.1 and 9.1 mV (3σ). The cmp bench completes at tt, ss and ff, its trip search included, with every row met but chop_settling at ss (96 ps, open before). The modulus comparators' worst trip against R moves with s's common mode, to −12.09, +1.10 and −20.23 mV against −4.72, +16.16 and −13.97 mV in the whole run of commit 0323c33. The lane bench at ss, run at the plain wire load only (``--at wire_c=1.5e-16``), locks on taps (10, −6, 7, −4) with no error in 256 bits, an eye of 85.7 mVppd at y, 0.7505 UI of eye width and 0.849 pJ/bit, so tap 0 comes down from 13 to 10 at ss. The model bench at ss, at the same wire load, fails. Every case locks with no PRBS31 error and tap 0 meets its headroom row, but the timing margin reads 0 UI (0.131 to 0.166 UI in the ppm cases and 0 on both comparator-offset dies at the bounds, whose eyes at s are 17.0 and 32.1 mVppd), the jitter tolerance 0.1 UIpp, and moves were held at the code-sum limit in 7 cases. With tap 0 lower the adaptation spends the code sum on the later taps, whose noise from the delay line then reaches 4.66 mV rms at s, and the noise at s totals 6.14 mV against 4.66 mV in the whole run of commit dad5bc4. The boost at ss has also fallen from 15.12 to 12.44 dB, as it did with the withdrawn cells, whose record puts it down to the rvt pairs of tap 1 with x1 near 0.51 V and to the combiner's lower bandwidth. The model bench at tt and ff on the same commit and wire load meets every row it measures there, with taps (8, −3, 4, −2) and (9, −2, 1, −1) and margins of 0.3548 and 0.4032 UI (0.2847 and 0.2759 UI in the run of dad5bc4), with 2.58 and 1.14 mV of the delay line's noise at s. The margin is lost only at ss, where the later taps settle strongest.

   At the two crossings where the lane did not train, the model bench on each die's codes (``tools/crossed.py --bench model``, one run at a time, commit eb3f3fb, 2026-12-23) now locks every ppm case with no PRBS31 error after lock. On the ss die with the passives at 0.85 the taps settle at (13, −6, 3, −2), the lock takes 24.69 µs and the ppm cases' margins read 0.374 to 0.420 UI, but comparator-offset die 2 ends with cause 5 (closed eye), so no timing margin is printed, tap 0 at 13 misses its headroom row and 5 cases had moves held at the code-sum limit. On the ff die at 110 °C and 0.665 V the taps settle at (11, −4, 2, −2), the margin reads 0.426 UI and every row that the run measured is met. The cells were put back to the design above them, because the locked corner ss loses its timing margin. The path gain no longer stops the lane at these two crossings, and what remains is the later taps' noise once tap 0 has room at ss, together with the gain stage's own fall with the resistors low.

Delay line
----------

Ten stages a section
   Ten stages in the 12 mA budget leave about 4.6 fF a node, about 4 mV rms of noise at x1 and twice the compression of five stages. Each section has five degenerated stages, which keeps about 0.5 of its DC gain at 8 GHz.

Single-stage servo amplifier
   An error amplifier with a gain of about 8 left percent-level gain errors in every stage, which ten stages in a row multiply. The servo amplifier has three stages.

Replica input level
   The replica's input level came from a ladder with a plain tail and sat 20 mV low, and because the triode degeneration follows its source voltage the sections read a gain of 0.80 to 0.85 while the replica read 1.00. A dummy half stage that copies one side of a stage now sets the replica's level. The 400 kΩ averaging resistors also loaded the quarter-scale replica by about 2% a section and are 4 MΩ.

Input common mode of the first section
   x0 sits near 0.6 V and the line's own common mode near 0.557 V, and in an early run section 1's gain swung from 1.01 to 0.80 over an x0 common mode of 0.5 to 0.67 V. Section 1 is AC-coupled from x0 (2 pF, 2 MΩ) onto the replica's input level.

Weakly inverted cross-coupled pairs
   lvt cross-coupled pairs of 12 to 14 fins in weak inversion made the 20 to 40 mV replica step a large-signal copy of the stage. The pairs are slvt with 8 fins, in moderate inversion.

Signal-dependent gate leakage on the servo node
   Triode gate leakage modulated by the signal drifted the control voltage by about 1 mV/ns on 1 pF, which skewed one-sided gain sweeps (1.14 on one side, 0.95 on the other). The control node has 10 pF and the gain sweep alternates the sign of its levels.

Cancel-pair stage
   A variant with a second pair fed from the input moved its weakly inverted pair currents by about 13% for the 4 mV common-mode steps between stages, and section gain ran from 0.70 to 1.24 over the trim codes. It was dropped.

Linearity at low trim codes
   At low codes the servo opens the triode and the degeneration weakens, so trim code 2 at tt and code 0 at ss miss the ±60 mV gain ratio (0.938 and 0.940 against 0.95) and the 1 dB point (82.5 and 85.4 mV against 90). tt uses code 3. The slow corner stays open.

Sections slow under the combiner's load
   The first delay bench loaded x0 to x3 with light gate replicas. Driving the real combiner and gain stage, whose tap inputs load each node by an amount that depends on the code, the sections measured 71 to 79 ps at tt, 70 to 78 ps at ss and 63 to 73 ps at ff on the corners' trim codes, and section 1 was the slowest at every corner. The bench keeps that load at two code sets, and x2 and x3 carry 14 fF a side, about what tap 1 adds to x1, so the three sections share one range of codes.

Trim that could not span the passives and latched
   The cross-coupled trim pair moved the delay through a negative conductance. With the passives at −15% no code reached 56.25 ps, and with them at +15% on ff transistors the pair out-gained its load from code 3 and the stages latched. The trim switches binary load capacitors (1.8, 3.6 and 7.2 fF a side), which draw no current and cannot latch.

No gain without the cross-coupled pair
   Without the pair's negative conductance the sections reached a gain of 0.61 at ss, 110 °C with the passives at −15%, with the servo at its rail. Loads of 600 Ω and 64-fin triode devices bring the section gain at 60 mV to 0.95 there.

Offset pair shifted the common mode
   The offset loop's pair draws its current through the first stage's loads and put the second stage's input about 18 mV low, and with the triode in weak inversion section 1's gain read 1.13 at ff, −10 °C with the passives at +15%. Every stage now carries a matched cascoded bleed, and the replica a quarter-scale one. A shared-tail pair in every stage loaded the outputs through its drain conductance (gain 0.93 at tt over five stages) and was split.

Gain sensitive to the replica load
   A 2.5% change of the replica load moved the section gain by 13%, because the replica's sources sat about 6 mV above the stages' and the triode was in weak inversion. The replica went with the gain servo (Gain code in place of the replica servo).

Floating select nodes in the combiner tap
   Each tap bit selects its pass switches through two static NAND gates, and the middle node of each gate's series stack (stm, crm) had no DC path when both of its devices were off, which is so on one stack of every idle bit. Leakage alone set those nodes. At ss, −10 °C with the passives at +15%, the closed-loop offset deck of the ffe bench found no operating point on 5 of 30 mismatch seeds, reported as a vanishing step at node ibias. A start-up device in the bias cell did not help, and neither did 1 TΩ on the nodes. A 1 GΩ resistor (scaled by rfac) from every such node to vss, the level its lower device gives it when on, lets seeds 1 to 90 converge at that crossing, and the ffe and delay figures at tt, ss and ff moved by less than 1.3e-4 of their value.

Gain code in place of the replica servo
   Even with its own offsets cancelled, a replica servo holds the replica and not the section, so the section's error is the section-to-replica mismatch, and the servo's error amplifier turned about 10 mV of offset into gains of 0.065 to 19 (Model and power-up, Delay sections' gain servos at a rail under mismatch). Each stage's degeneration is now 784 Ω in parallel with five binary units of 69 kΩ, each split around its switch, set by a 5-bit code per section from the per-corner table (15 at tt, 23 at ss, 16 at ff, the codes whose 10 MHz section gain on the die without mismatch lies nearest one in a sweep of every code, ``delay.py gains``). With every transistor of the line and its load mismatched, the sections' 10 MHz gains over seeds 1 to 10 lie within 0.980 to 1.043 at tt, 0.976 to 1.032 at ss and 0.984 to 1.040 at ff (delay_mismatch bench, schematic, 2026-12-22).

Section gain following the bias reference
   Every stage's tail current follows vbn, and a section's gain moves about 1.6 times any relative change of that current (a 45 µA reference gave 0.866 and 55 µA gave 1.185 at tt). The bias cell's reference is one 5-fin device, whose 8.9 mV of threshold sigma moves every current of the lane together, so with the bias cell mismatched as well the section gains over seeds 1 to 10 spread from 0.778 to 1.324 at tt (0.783 to 1.232 at ss, 0.778 to 1.254 at ff), against 0.90 to 1.10. A per-corner code cannot follow a die's own reference. Not mended: a reference device of far more area at the same current density, or a bias for the line whose transconductance is set by a resistor, would be needed, and rows section_gain_bias_low and section_gain_bias_high stand on the pending list.

Constant-gm bias with the tails on its core
   A beta multiplier (a 40-fin lvt diode at the tails' 10 µA a fin, a 1280-fin device over 400 Ω, 80-fin PMOS mirrors, about 0.89 mA) drove every stage tail from its diode's gate, with the offset loops left on vbn. With the gain code at 15 everywhere and each corner's gains taken relative to its own conditions, tt held 0.97 to 1.03 over temperature and supply but read 0.89 and 1.08 with the passives at 0.85 and 1.15, ss read 0.52 with the passives at 0.85 and 1.18 at 0.735 V, and ff read 1.22 with the passives at 1.15. The section gains put the input pair's transconductance at about R^-0.76 rather than 1/R, because the core's ratio of 32 spans weak and moderate inversion, and at ss with low resistors its second device reached triode. Over seeds 1 to 10 at tt the section gains spread from 0.78 to 1.30 of the nominal die, since in an operating point of the core alone the tail current moved about 1.4% per mV of the diode's threshold and 1.7% per mV of either PMOS. It was not put into the line (delay.py run_die on a private copy of the line, schematic-level SPICE).

Constant-gm bias with degenerated mirrors
   A core at the input pair's 5 µA a fin (30 fins, ratio 8, 650 Ω) with 600 Ω under each 40-fin PMOS, copied four times into a 60-fin diode for the tails (about 0.9 mA), cut the PMOS share of the mismatch to about a third. The core's own pair still moves its current by about 1.2% per mV, and the seeds spread the gains from 0.77 to 1.19 of the nominal die at tt. Relative to each corner's own conditions the passives gave 0.88 and 1.11 at tt, 0.58 at ss with 0.85 and 1.24 at ff with 1.15. It was not put into the line.

Constant-gm bias at 1.5 mA
   A core of 120 fins at about 2.5 µA a fin (ratio 16, 320 Ω, 120-fin PMOS over 400 Ω) copied three times into a 90-fin diode brought the seeds to 0.91 to 1.09 of the nominal die at tt, still outside 0.93 to 1.07, for about 1.5 mA. The lower density moves the core towards weak inversion, where its current follows 1/R but not the pair's transconductance, and the passives then gave 0.85 and 1.14 at tt, 0.55 at ss and 1.30 at ff. The diode that sets the tails' gate carries the whole common error at about 0.9% per mV of its threshold, so holding the seeds to about 1.5% of tail current needs some 150 fins at 10 µA a fin in it alone. With the present bias the same ss die reads 0.39 with the passives at 0.85 (1.00 at its own conditions). None of the three cores recovered much of that, because a constant gm at 110 °C and 0.665 V with every resistor 26% low asks for more current than the core's devices and the stages' loads leave headroom for. The line stays on the shared vbn.

Offset loop with a gain near one
   The offset loop sensed x_k with a 4-fin pair and had a loop gain near 1, so each section settled at its own sense offset plus half the stages'. On the schematic with every transistor of the line mismatched, the operating points of seeds 1 to 10 at tt put x1 to x3 at 25 to 30 mV (3 × rms), and at ss the auxiliary pair's tail was in triode and the closed-loop corner fell to 30 kHz. The loop now senses through 500 kΩ with a 512-fin pair and has two resistor-loaded stages, for a loop gain of 6.7 to 9.8.

Sense stage in triode at ss
   A 256-fin rvt sense pair with 60 kΩ loads left its drains 34 mV above its sources at ss, against 85 mV of saturation voltage. The pair is of the sram flavor, whose higher threshold lowers the tail node, and its loads are 40 kΩ.

Corner spread of the two-stage loop
   With plain one-fin tails the loop gain fell by a third at ss, because the pairs run in weak inversion and their transconductance falls with the heat, while the filter's RC rose by 32%. The closed-loop corner ran from 34 to 97 kHz (ratio 2.8), too wide for 50 to 150 kHz. The second stage's tail is four fins over 10 kΩ, whose current rises with temperature, and its loads keep the auxiliary pair's tail in saturation at ss. The ratio is 2.6 and the filter centres it.

Gate capacitance for the loop filter
   MOS capacitors would have dropped the filter's capacitance spread, but at 0.47 V they leak about 0.15 nA per thousand fins, tens of nA for a few picofarads, whose drop on the 2 MΩ filter resistors would take the auxiliary pair's tail out of saturation at ss. The filter capacitor is a plain capacitor.

Loop corner following the sense tail's mismatch
   The sense pair's tail was one bare fin, whose 20 mV of threshold sigma moved its current from 6.2 to 13.3 µA over seeds 1 to 10 at tt, and the pair's gain in weak inversion followed it. With every transistor of the line mismatched, the closed-loop corners spread from 50.8 to 135.7 kHz at tt, 36.3 to 62.7 kHz at ss and 41.2 to 203.1 kHz at ff. The sense tail is now eight fins over 14 kΩ and the second stage's tail eight fins over 14 kΩ, and the corners lie within 57.8 to 107.5 kHz at tt, 44.6 to 59.5 kHz at ss and 41.4 to 150.0 kHz at ff (delay_mismatch bench, schematic). Not mended: the auxiliary pair must carry up to about 47 µA of its 70 to 80 µA tail to cancel the stages' offset, which cuts its transconductance by up to a third (section 2 of seed 7), and the filter's RC still spreads the nominal corner from 55 kHz at ss to 144 kHz at ff, so rows offset_loop_corner_low and offset_loop_corner_high stay unmet at ss and ff.

Passive dies' codes on the shared vbn
   With the stage tails on the bias cell's vbn and the bench's ideal 50 µA reference, a section's 10 MHz gain follows the resistors further than the gain code's range reaches. ``make gains`` at the four passive dies (delay_mismatch bench with DELAY_SWEEP=gains, schematic, 2026-12-22) put every die's code at a rail: the tt die with the passives at 0.85 reads 0.904 at code 31 and the ss die at 0.85 reads 0.439 at code 31, while the tt die at 1.15 reads 1.017 at code 0 and the ff die at 1.15 reads 1.226 at code 0. ``make trims`` on the same dies (delay bench with DELAY_CODES=every) gave the trims nearest 62.5 ps as 7, 7, 7 at tt with 0.85, 1, 1, 0 at tt with 1.15, 7, 7, 7 at ss with 0.85 and 1, 1, 1 at ff with 1.15. On the ss die even trim 7 leaves the sections at 59.7 to 60.9 ps, and on the ff die trims 2 to 7 leave too few output crossings to time. The trim table holds these codes for the four dies. Not mended: the line's tails must follow the loads' resistors (design review, R18).

Constant-gm core with the tails' diode at its own drain voltage
   The first core for the line, a beta multiplier whose error amplifier holds its two drains equal, fed a 28-fin diode whose gate drove the stages' 28-fin tails. The diode sat at 0.42 V and the tails at 0.16 V, so channel-length modulation put the tails at 0.83 of the diode's current and moved them with the supply. At tt on code 15 the sections read 1.54 at 0.700 V, 1.66 at 0.665 V and 1.43 at 0.735 V (delay.py run_die, schematic, 2026-12-22). The diode's drain is now held by a replica pair device (nrep) one pair's gate-source voltage below a replica of the stages' output common mode, and the same sections moved by less than 1.5% over the supply.

Tail output conductance in parallel with the degeneration
   With the replica in place the sections at tt rose by 35% to 40% at 110 °C with 28-fin tails and by 21% to 26% with 84-fin tails, although the pairs' transconductance moved by less than 2.5%. The constant-gm current rises with the heat, the load drop grows with it, and the tails fell to 0.14 V of drain voltage, where their output conductance (0.6 mS at 110 °C against 0.18 mS at 25 °C) shunts the half degeneration of each side (delay.py run_die, schematic, 2026-12-22). Pairs of 112 fins at about 2 µA a fin lower the load drop, and tails of 112 fins stay saturated.

Start-up device leaking into the core
   The start-up sense device was one fin into 200 kΩ, which left its output 0.1 to 0.2 V below the supply at tt, so the start-up device kept feeding the core. The core current then moved by ±11% over 0.665 to 0.735 V and the section gains by ±8.5% (delay.py run_die, schematic, 2026-12-22). Two fins into 1 MΩ hold the start-up device off.

Pair of 56 fins at the hard die
   With 56-fin pairs and 84-fin tails, the die at ss, 0.665 V, 110 °C with the passives at 0.85 read 0.41, 0.68 and 0.38 on code 15 and 0.43 on code 31. Its replica common mode had fallen to 0.37 V, the replica diode sat at 52 mV of drain voltage in triode, and the tails, driven from its gate, carried 692 µA against the core's 404 µA with 0.10 V across them (delay.py run_die, schematic, 2026-12-22). Pairs and tails of 112 fins bring the same die to a section gain of one at code 17 with that core.

Core density for temperature
   With the core's reference at the pairs' own current a fin, the sections lost 5.3% of gain at tt and 8.9% at ff from their trim temperature to 110 °C, because the pairs' output conductance rises with heat. A reference at 2, 2.7 and 4 times the pairs' density cut the ff loss to 6.9%, 6.1% and 4.2%, but asked the hard die (ss, 0.665 V, 110 °C, passives at 0.85) for so much current that its tails went into triode and its sections read 1.15 to 2.9 at code 0 (delay.py run_die, schematic, 2026-12-22). The reference runs at 4/3 of the pairs' density.

Core mismatch with small mirrors
   A core of a 6-fin reference, 8-fin PMOS mirrors and a 14 to 1 tail mirror held tt within 0.954 to 1.019 over temperature and supply, but with the bias mismatched seeds 1, 2 and 3 at tt read 0.39, 0.24 and 2.0 on the corner's codes, and seeds 1 and 2 stayed at 0.55 and 0.33 on code 31. The reference's threshold against the 6 kΩ drop and the 8-fin mirrors (about 7 mV of sigma each at 15 µA) set the tail current (delay.py run_die with the bias cell and the core mismatched, schematic, 2026-12-22). The reference is now 21 fins at ratio 32 over 2.7 kΩ, the mirrors are 32-fin PMOS devices over 1.6 kΩ each, and the tail mirror is 4 to 1. Seeds 1 to 10 at tt then find codes 5 to 27 for section gains of 0.989 to 1.013.

Section gain at ff and 110 °C on the corner's codes
   With the matched core the ff die's codes (13 for every section, found at −10 °C and 0.735 V) give 0.991, 0.995 and 0.995, and at 110 °C on the same codes the sections read 0.8997, 0.9008 and 0.9009, so section 1 misses 0.90 by 0.0003 (delay.py run_die, schematic, 2026-12-22). The pairs' output conductance rises with heat and the core's transconductance does not follow it. A denser reference recovered about 1% at ff and 110 °C at 1.75 and 2.3 times the pairs' density, but moved the hard die's code up. Not mended.

Hard die's gain code above the middle
   The matched core (ratio 32) follows the resistors less closely than the 8-fin core at ratio 8 did. The tt die's codes move from 15 to 19 and 13 with the passives at 0.85 and 1.15, and the die at ss, 0.665 V, 110 °C with the passives at 0.85 needs code 25 against 16 to 17 before (delay.py run_die, schematic, 2026-12-22). A section gain of one is reached there, but not in the middle of the code range. Not mended.

Rival line with a wider pair and a stacked core
   A second line was designed beside the merged one: a stacked lvt beta multiplier (128-fin reference, 1024-fin ratio device over 0.55 kΩ, about 0.3 mA) feeding stacked 200-fin tails under a 120-fin pair with 873 Ω of fixed degeneration and 100 kΩ code units. It held its drift better (0.914 to 0.934 on an ff die at 110 °C, 0.972 to 1.022 over the ranges at tt and ss) and compressed at 139 to 146 mV, but single-UI bits faded along it, so section 3 could be timed at trim 0 alone at ss, and trim 7 still left 58.8 ps at ff with no code above it. Wider pairs of 240 and 280 fins at gm·Rs near 2.5, which held the drift best of all, slowed the sections further (delay.py run_die and the delay bench's code, schematic, 2026-12-22). It was not merged.

x3 against x0 delayed
   The design review's check of R4 compares x3 with x0 delayed by the line's own delay at unity gain, within 5% of x0's peak. Over a PRBS7 period through the channel and input buffer, at the centres of x0's bits, x3 missed by 81.19% at ss, 90.44% at tt and 87.87% at ff (delay_path bench, commit e9464bf, schematic, 2026-12-23). In the waveforms of the ss run the fifteen worst bits are short ones, 34 to 40 mV at x0, which x3 still shows at 5 to 15 mV of the other sign, because each section's five stages keep only about half its gain at 8 GHz, and section 1 alone misses by 51% against x0 delayed by its own 61 ps. The same deck with the transmitter at half its swing, run once at ss from the bench's functions outside signoff, read 81.35% against a 31.8 mV peak, so the error is the line's linear dispersion, and compression adds almost nothing to it. Single-pole stages that give 187.5 ps and lose under 5% at 8 GHz would number about 870, so no trim or gain code reaches the row. The model's pulses come from the lane's own front end with the line in it, so they carry this dispersion. Row line_error stays open.

x3 against its own run at a quarter swing
   Row line_compression runs the same deck again with the transmitter at a quarter of its swing and compares x3 with four times x3 of that run at the checked bits, within 5% of x3's peak. It read 8.88% at ss, 9.39% at tt and 8.30% at ff (delay_path bench, commit b058433, schematic, 2026-12-23). The worst bits at ss are those where x0 is largest (51 to 61 mV), and there x3 lies up to 4.7 mV below four times the small run. The half-swing comparison above read line_error alone, which the short bits set, so it could not show this. Runs at a half and an eighth of the swing, made once at ss from the bench's functions outside signoff, read 7.03% from full to half swing, 1.74% from half to quarter and 0.43% from quarter to eighth, so the error grows with the square of the swing as a smooth compression does. Against the eighth swing x3 reads 9.34%. At the largest bits x0 lies 2.2% below eight times its small-swing value, and x1, x2 and x3 lie 4.8%, 6.6% and 8.2% below, so the input buffer gives about a quarter of the loss and each section about 2%. Because the error goes with the square of the swing, halving it needs about 1.4 times the linear range of the input buffer and of every section. Not mended, and row line_compression stays open.

Section headroom on the constant-gm tails
   Row section_compression read 145.7, 128.4 and 139.7 mV at tt, ss and ff in the delay bench runs of 2026-12-22 on the line before its constant-gm core, and 98.42, 112.65 and 90.48 mV in the ``.ci/run`` of commit e6dfc4c (2026-12-24, schematic), so ff holds the 90 mV bar by 0.48 mV. The level sweep and its reading (the levels, the hold at each, the settled values and the 1 dB point of x1 against x0) are the same code at commit b57e054 and at e6dfc4c, and the offset loops' cell is unchanged between them. The fall came with commit 2c44a47, which drew the stages' tails from the core and made the pairs and tails 112 fins. Its parent 5a45c82 differs from it only in the line's cells and netlist.

   Only the level sweep was run, once a commit, at ff and on the schematic, with its 1 dB reading of each section (the bench's own functions called through ``signoff sim`` with the delay bench's cells). At commit 2c44a47 the delay bench's cell list did not yet name dly_bias, so it was added to a copy of the configuration for that run. Commit f6d38e0 stands for the parent, since it has the same cells and line and the same ff codes (trim 7, gain 16).

   .. list-table::
      :header-rows: 1

      * - Commit
        - Line
        - ff codes (trim, gain)
        - Section 1 gain
        - Section 1 at 1 dB (mV)
        - x1 at ±400 mV at x0 (mV)
      * - b57e054
        - 56-fin pairs, 28-fin tails on vbn
        - 7, 16
        - 1.006
        - 139.72
        - 192.0
      * - f6d38e0
        - as b57e054
        - 7, 16
        - 1.005
        - 139.77
        - 191.5
      * - 2c44a47
        - first core, 112-fin pairs and tails
        - 7, 16
        - 1.176
        - 87.50
        - 146.9
      * - eeb3909
        - matched core, 3.6 fF fixed load
        - 7, 13
        - 0.987
        - 90.56
        - 126.9
      * - 6947109
        - as e6dfc4c
        - 6 7 7, 13
        - 0.986
        - 90.48
        - 126.9

   Commit 2c44a47 moved section 1's 1 dB point at ff by −52.3 mV. The commits from c9a462a to eeb3909, which were not run apart, resized the core, cut the fixed load and set the ff code to 13. They lowered x1's largest output from 146.9 to 126.9 mV but brought the section's gain back to one, so the 1 dB point rose by 3.1 mV. The trim table's ff trims of 6, 7, 7 moved it by under 0.1 mV. In every run the 1 dB point lies at 0.70 to 0.73 of the input that would reach the largest output at the small-signal gain, so it follows the section's largest output, which each stage's tail current and loads set. The stage's notes put the pairs at about 1.5 µA a fin on 112 fins at tt, against about 5 µA a fin on 56 fins before. The lower density was chosen to keep the load drop small on the hard die (Tail output conductance in parallel with the degeneration, Pair of 56 fins at the hard die). With the later core it took about a third off x1's largest output at ff (192.0 to 126.9 mV). The gain codes stayed at 16 across the fall, and the sweep and the offset loops are unchanged over these commits. The runs at tt and ss were not repeated. Not mended, and the row is met at every locked corner.

Clocking
--------

Square-ish quadrature clocks
   With 40 fF on the clock receiver outputs and no shaping at the interpolator output, four-code steps across the first quadrant were 7.5, 13.5, 6.3 and 4.6 ps against 7.8 nominal, because sharp I and Q edges interpolate unevenly. The receivers carry 120 fF a side and the interpolator output 60 fF, which round the clocks towards a sine.

One shared pair per slot
   A single pair per slot carried 0 to 1.6 mA, and its transfer curve changed with the current, so two-code steps ran from 2.4 to 6.0 ps. Each unit has its own pair for each slot.

Start-up of the CML-to-CMOS coupling
   Clocks held at their levels at t = 0 charged the coupling of the CML-to-CMOS stage wrongly, and the duty cycle started at 76% and drifted for 1.6 ns. The coupling is 20 kΩ with 20 fF, the bench clocks start at the crossing level, and the bench runs eight periods before it measures.

Code change near the crossing
   A code change 15 ps after the interpolator's upward crossing moved the nearest edge by 0.3 to 0.9 ps. The bench changes codes a quarter period after the crossing.

Gate duty cycle
   With the real slicer clock load, the gate's output stage moved the duty cycle by up to 1.4%. A 9-fin PMOS, a 12-fin NMOS stack and a 16/16 output inverter balance it at tt.

Clocking deck convergence
   KLU reported a singular matrix on the clocking deck, and sharp-edged decks aborted with a time step too small at 2 to 5 ps maximum steps. The bench uses the sparse solver and a 2 ps maximum step (within 0.2 ps of a 1 ps run), and reruns once at 1 ps after an abort.

Interpolator sweep time
   The sweep of every code took about 250 CPU s at tt, because each of the eight clock corners in a period cut the step to a tenth and let it grow back, which left 13,132 time points where the 2 ps limit alone needs about 8,750. The bench clocks now come from behavioural PWL sources, which set no breakpoints, at the same 2 ps limit. The sweep then takes 9,537 points and 34,948 Newton iterations in place of 44,905, and the step cuts across the clocks' corners, which moves every code's phase by 0.04 ps on average at tt and by 0.13 ps at most (0.20 ps at ff, next to the quadrant changes).

   Past its last point a behavioural pwl() carries on along its last segment. With the code lines on behavioural sources as well, a line that ended on an edge ran on to tens of volts, the clocking block drew 0.8 A and its outputs stopped toggling. Each behavioural source holds its last level with one more point a second later. The code lines stay PWL sources, because on behavioural ones the phases moved by another 0.03 ps on average, and one code at ff by 0.204 ps in all, for 8% fewer points. At a 3 ps limit the sweep takes about 31% less CPU again (100 against 146 s at tt). Every code's phase then moves later by about the same amount (0.31 ps at tt, 0.28 ps at ss, 0.43 ps at ff, with 0.03 to 0.06 ps rms and at most 0.16 ps left once that is taken out), and the other figures stay within 0.13 ps (edge minus data), 0.22 points (duty) and 0.08% (current). The model takes its sampling instants from the lane-load clock run, which measures each clock against the sweep at one code, so a shift of every code cancels there, and the sweep runs at 3 ps with a retry at 1 ps.

   One period a code in place of two halved the sweep (76 against 141 CPU s at tt) but moved the phases by up to 1.12 ps and read an INL of 2.81 ps against 1.72 ps and a DNL of 2.39 ps against 1.46 ps, because each code then rests on one jittered edge (pi bench at tt, 2026-12-22, schematic). It was not taken.

   Other sweeps were run at tt and dropped. At a 4 ps limit every code's phase moved later by 0.35 ps on average with PWL clocks and by 0.65 ps with behavioural ones. One period a code reads only the first edge after a change, and a sweep that held each code for six periods without clock jitter put that edge 0.17 to 0.22 ps past the settled phase within a quadrant and up to 0.42 ps off it next to a quadrant change, with the third edge within 0.1 ps. The bench clocks' 0.3 ps jitter also scatters a single edge by about 0.3 ps rms, and the sweep rerun with another jitter seed moved single codes by up to 0.78 ps in phase and 0.94 ps in edge minus data, so each code's figure carries about 0.2 ps rms of that scatter. KLU gave the same figures for 3% less CPU in one paired run but reported a singular matrix at the operating point again, and looser Newton tolerances (reltol 2e-3, or abstol 1 nA with vntol 10 µV) saved 2% of the iterations. All of these ran on the schematic on 2026-12-21.

Operating point on the converter's unstable middle
   With the clock at rest, the cross-coupled pair of each CML-to-CMOS converter holds either state. A DC sweep of bp against bn flips it only at ±73 mV at ss and −10 °C (±61 mV at tt), and the symmetric point between the two states is unstable. The bench clocks start balanced and the coupling passes no DC, so the operating point ngspice looked for was that middle point, with every converter stage at its trip point. At ss and −10 °C with the passives at +15%, the pi bench found no operating point for its probe deck, reported as trouble with node ibias (pi bench, schematic, 2026-12-22). The deck converged with a 1 GΩ resistor added at any one of six places tried, even on vbn or on an idle gate output, so no single node was the cause. A power-up from zero with the clocks held at rest settled each converter in one of its two states, and the edge converter came up in the opposite state at ff from the one at tt and at ss and −10 °C.

   The converter keeps its pair. With the cross gates coupled through 20 fF and self-biased through 200 kΩ, the DC solution was unique, but the converter then ran free at about 136 MHz with no clock. A 30 kΩ resistor between cp and cn, or one-fin cross devices, still left ±32 mV of hysteresis at ss. The bench instead starts both converters in one of their states (an initial condition of 0 on cp and the supply on cn), and it fails when ngspice drops an initial condition for a missing node. The first clock edges set the pair. The pi bench then runs at ss and −10 °C with the passives at +15% (INL 2.05 ps, DNL 1.91 ps). Without the start, the probe deck's operating point also failed at ss at −40 and −25 °C and at tt at −40 °C. With it, the operating point was found at ss at −40, −25, −10 and 0 °C and at tt and ff at −40 °C. Only the operating point of the probe deck was run at those temperatures. At tt, ss and ff every phase and skew figure moved by 0.001 ps or less, and the duty and current figures did not move at the printed resolution (pi bench, schematic, 2026-12-22). The hysteresis, the trial converters and the power-ups were run in separate decks of the schematic netlist.

Operating point of the clock-jitter deck when cold
   The model bench takes the clock path's noise at an operating point with cki at its crossing and ckq low, in a deck where each clock net drives one slicer and the deserialiser runs on held clocks. At tt and −10 °C, and at ss and −10 °C with the passives at 1.15 and at 0.85, ngspice found no such point after gmin and source stepping, and its transient operating point failed with trouble at node ibias (budget.clock_jitter run alone at each condition, model bench cells, schematic, 2026-12-23). The converters were not the cause. At tt and −10 °C, tying cp to cn in both converters still failed, while holding every latch, divider and slicer at a defined level found the point, with both converters at their balance. At ss and −10 °C that failed as well, even with 1 pS from every node to ground. There the gate outputs rest at 0.64 V at the crossing, against 0.03 to 0.11 V at tt and ff, so the slicers on the clock nets evaluate, and the deck found its point only without them. The ff corner passed at its own supply and passives alone. ff devices at 0.70 V with the passives at 1.0, and tt devices at 0.735 V with the passives at 0.85, both failed at −10 °C as tt did.

   The deck now reaches the point in three .op runs. The first leaves out the slicers on the clock nets, ties cp to cn in each converter through 1 Ω and holds every latch and divider at the level of a settled power-up through 1 Ω. The second runs the whole deck with the same ties and holds, with the clock nets held at the first run's levels, the slicers on them started as their clock's level gives and every other node set from the first run. The third drops the ties and holds and starts from the second. It fails unless each converter's pair lies within 1 mV of its balance and every held node is a node of the deck, so the noise is still taken with cki at its crossing, ckq low and every stage at its own crossing level. The converters are tied rather than started in one state, because a latched converter would put its stages at a rail. The transient that gives the slews held dck_p high while nothing set the converters, and at ss and −10 °C it found no operating point either. It now starts as the clock load deck does.

   The figures of the same runs, before and after the change:

   .. list-table::
      :header-rows: 1

      * - Conditions
        - Before (fs rms)
        - After (fs rms)
      * - tt, 25 °C, 0.70 V, passives 1.0
        - 313.849
        - 313.847
      * - ff, −10 °C, 0.735 V, passives 0.85
        - 216.058
        - 216.058
      * - tt, −10 °C, 0.70 V, passives 1.0
        - no operating point
        - 268.715
      * - ss, −10 °C, 0.665 V, passives 1.15
        - no operating point
        - 373.976
      * - ss, −10 °C, 0.665 V, passives 0.85
        - no operating point
        - 405.852

   At tt and ff no stage moved by more than 0.04%. The slicers' keepers and the deserialiser's latches no longer rest at their middles there, and the transient starts from another state. The model bench itself was not run at −10 °C after the change, and ss at 110 °C was not run.

   On the ff die at −10 °C with the passives at 1.15 the second run failed in the same way (model bench on the die's own codes, crossed.py --bench model of commit 20aa758, 2026-12-23, schematic). Dynamic gmin, true gmin and source stepping failed, the transient operating point ended with every node voltage not a number, and the run took 529 s of CPU. The first run had found its point, with the clock nets at 0.030 V, so the slicers on them were in reset. Their inner nodes were the only nodes of the deck with neither a hold nor a nodeset, and began at 0 V. The same deck, copied with a nodeset on any one pair of those nodes in each slicer (setb and rstb, dp and dn, set and rst, or clkm and clkd), found its point after dynamic gmin stepping. With all eight at their reset levels it found the point with no stepping, in 3.5 s of CPU. The five points agreed within 0.54 mV at every node. The second run now guesses eight of the nine inner nodes of those slicers at the phase of their clock, reset when the clock is low and decided when it is high, where the start does not already hold the node. The tail, which floats in reset, is left free.

   The clock-path jitter, from budget.clock_jitter run alone with the model bench's cells, before and after the guesses (2026-12-24):

   .. list-table::
      :header-rows: 1

      * - Conditions
        - Before (fs rms)
        - After (fs rms)
      * - tt, 25 °C, 0.70 V, passives 1.0
        - 313.847
        - 313.847
      * - ss, 110 °C, 0.665 V, passives 1.15
        - 662.867
        - 662.867
      * - ff, −10 °C, 0.735 V, passives 0.85
        - 216.058
        - 216.058
      * - ff, −10 °C, 0.735 V, passives 1.15
        - no operating point
        - 225.775
      * - tt, −10 °C, 0.70 V, passives 1.0
        - 268.715
        - 268.715
      * - ss, −10 °C, 0.665 V, passives 1.15
        - 373.976
        - 373.975

   At the three locked corners no stage moved by more than 0.02%, and at the two other crossings by no more than 0.03%. On the ss die at −10 °C the clock nets rest high, so the slicers there start decided. The second run took 0.7 to 3.4 s of CPU after the change, against 18 to 34 s before. In the model bench's rerun on the ff die with the passives at 1.15 (crossed.py --bench model ff_passives_115 on commit 222cd29, 2026-12-24) the deck gave 226 fs.

Combiner bandwidth with junction areas
   Once the netlisting put junction areas on every fin device, the combiner's bandwidth at tt fell from 21.3 to 8.5 GHz and the boost from 15.5 to 13.6 dB. AC runs with the junctions of one group of devices removed at a time showed 83% of the 42 fF of junction capacitance on y in the drains of the tap pairs, because every bit had its own cross-quad and most of them sat idle. Each bit is now one pair with the sign switched at its gates by PMOS pass switches, and a negative-capacitance pair in the load cancels 8 fF, which brings the bandwidth to 16.3 GHz at tt. 20 GHz stays out of reach on this load: a pole at gain 3 and 20 GHz needs 377 µS/fF, and one tap alone on this load and its next stage reaches 18.1 GHz.

Aux-gate coupling of the offset loop
   The second stage of the offset loop left the auxiliary pair's gates on a light node, so its gate-drain capacitance fed y back into y and cost 1.2 GHz and 0.5 dB at 8 GHz. Each auxiliary gate carries 20 fF.

Offset loop gain
   With the negative-capacitance load the loop gain of 8.4 left 13.6 mV (3σ) at the slicer. A second loop stage raises it to 27 and brings the offset to 7.8 mV at tt.

Flat code above 0 dB at ss
   A 12 fF negative capacitance put the flattest code at +0.02 dB at 8 GHz at ss. It is 8 fF, which gives −0.30 dB at ss.

Gate switches load x0
   With the sign at the gates, x0 sees 31 fF a side at full code against 11.7 fF with the cross-quad, which moves the input buffer's 8 GHz gain from −7.8 to −8.3 dB and its peak from 10.0 to 9.45 GHz at tt.

Slicers and deserialiser
------------------------

Held state loaded the SR latch inputs
   In a NAND SR latch with setb and rstb on the top device of each stack, the load on those nodes depended on the held state, and at tt every evaluation decided the same way whatever the sign of the ±20 mV input. The inputs were moved to the bottom devices, and the latch was later replaced by a symmetric one.

Input pair out of saturation
   With a 40-fin tail under an lvt pair, at a 0.67 V input common mode the pair left saturation within about 3 ps, the cross pair's offset counted 1.4 times its own sigma, the total reached 11.5 mV and 3 of 30 seeds decided wrong at tt. An 8-fin tail under an rvt pair brings the offset to 6.0 mV.

Slow second output
   The current-limited tail with the NAND SR latch took about 46 ps at ss for 20 mV on nominal devices, because the second output waited for the losing node to recover. The symmetric SR latch and a 24-fin boost tail on a clock delayed by two inverters bring the worst seed to 39.0 ps.

Dynamic latches without an operating point
   ngspice found no DC operating point for dynamic latches in the dividers and word latches, with gmin and source stepping both failing. The latches are static, 10 devices each.

Edge hold in the deserialiser
   The dividers run about 27 ps behind the slicers at tt, and edge samples first caught one step later than data left 2 to 8 ps of hold. Edges are caught at the same step as data, which gives 53 ps of setup and 69 ps of hold at the cost of two latches.

Operating point of the clock load deck when cold
   The model bench measures the clock offsets in a deck that holds the clocking level loaded by the deserialiser. At ss and −10 °C with the passives at +15%, that deck found no operating point at the 4, 3 and 2 ps step limits, the last reported as trouble with node ibias (clock load deck alone, schematic, 2026-12-22). Every latch of the deserialiser and its dividers holds either state while it is closed, the keeper of each slicer does so while its clock is low, and the pair of each CML-to-CMOS converter does so while the clock rests. The deck held dck_p and eck_p high while nothing set the converters, and the pi bench's converter start drives them low. Starting only the converters, with the clocks held at the levels that start gives, failed in the same way, and so did starting only the latches and slicers, so neither group alone was the cause.

   The deck now starts every bistable element in one state, as a settled power-up would. The converters start as in the pi bench (cp low, cn high), the clocks are held at the levels that follow (dck_p and eck_p low), every latch holds its own input, every slicer holds the decision its input gives, and the closed latch of each divider starts with its output low. The levels are derived from the netlisted clocking and deserialiser levels, so a latch added there gets a start, and the run fails when ngspice drops an initial condition. With the start the deck ran at ss and −10 °C with the passives at +15% and at −15%, and at tt and −10 °C. At tt, ss and ff the four clock offsets moved by 0.001 ps or less against the interpolator sweep of the same corner. Against the interpolator sweep at the same temperature and passives, the offsets at ss and −10 °C lay between −1.9 and −3.1 ps with either spread, against −2.5 to −3.6 ps at ss. Note that the operating point is still reached through ngspice's dynamic gmin stepping, as it was before the change at tt, ss and ff. The first Newton pass now warns of a singular matrix at the hold stack node (fu) of one open latch, which sits between two devices that are both off.

Logic
-----

Outputs unknown after reset
   The clk500 reset synchroniser was cleared by rst_n alone, so with rst_n low from time zero it never reset and the reset test counted 120 unknown output bits. It is cleared by the clk2g reset, and the count is 0.

Lock never declared without noise
   In a noise-free behavioural lane, taps 2 and 3 wandered by two steps within a window, so lane lock was never reached. With noise on y the taps settle within a step and the lane locks. The model adds noise at the slicer input in every case.

Stuck line taken for a locked CDR
   With the transmitter stuck at −1 behind the coupling capacitors, the CDR lock rule (eight times the vote sum below the transitions) passed its first window on two transitions whose votes cancelled, the lane started adapting on a dead line, every tap ran to −15, and at the CMA time-out "tap at a rail" outranked "no signal". A CDR window now counts only with at least one transition per word, and "no signal", from the last CDR or CMA window, ranks first.

Modulus of zero read as no signal
   With the modulus register at zero every comparator sample reads |y| above R, the sign-sign update drives the taps towards zero, the signal at the slicers falls below the offset and the transitions stop. With "no signal" ranked first on transitions alone, the case ended with cause 1 on one set of measured blocks and cause 3 on another. No signal now also needs the modulus comparators to have fired on fewer than 10% of the last window's samples, which a dead line gives and a collapsed adaptation does not.

Noise alone met every lock rule
   Gaussian noise on the line, sent through the same pulses as data, let the CDR lock, the taps settle and the modulus comparators fire on about half the samples, so the lane locked at 17.4 µs. No rule looked at the amplitude distribution. Binary data keeps x0 well away from zero at the sampling instant, so lane lock now also needs tap 0's sign to agree with the data decision on all but 64 of 2048 samples. In the model at tt, data gave no disagreement and noise about 7%. An earlier model of this case put the noise at s alone, with every tap signal at zero, which is not where noise on an idle line enters, and was replaced.

Taps moved a word after the failure
   The sequencer's hold stops the tap accumulators from the edge after it decides a failure, and the tap lines leave the output flop bank a word after the accumulators, while failed came straight from the sequencer. The last update therefore reached the tap lines one word after failed rose, which the logic bench saw as taps moving after the failure (case modulus_zero with the swapped-vote fault planted). The status outputs leave the same flop bank as the tap lines.

False lock far outside the integrator's range
   At 1000 ppm, in a behavioural testbench, the loop slipped cycles with its frequency integrator off its limits and still passed every CDR lock rule, with bit errors after lock. A rule that the integrator be off its limits catches an integrator held at a rail but not this case, which lies ten times beyond the ±100 ppm the lane is specified for. It is not mended.

Lock on a half-closed eye
   On an ff die with the passives 15% high the model bench declared lock in every ppm case and then counted 267 to 504 PRBS31 errors, because every lock rule (vote balance, steady taps off their rails, transitions, modulus hits) holds on a half-closed eye. The sequencer now checks the inner eye before lock (state CHECK). In the logic bench at tt (model, 2026-12-22) a reflection 8 UI after each pulse at half its size locked with 1402 to 3328 PRBS31 errors under the old rules and now fails with cause 5, as does one at 6 UI and 0.4 of the pulse, which carried 1208 errors. The locking cases counted 0 to 2 samples inside the inner eye against the 64 allowed.

Ten per cent floor on each modulus comparator
   Each modulus comparator was first held to 10% to 40% of a window on its own, against the state in which one fires on half the samples and the other on none. Tap 0 balances only the sum of the two, so the model's +15 mV data-path offset at s left the high comparator on 40% to 48% of the samples and the low one on 1% to 10% on lanes with open eyes. In the logic bench at tt (model, 2026-12-22) the four ppm and wrap cases spent five windows in ADAPT, and comparator-offset dies 2, 5, 6 and 8 and the modulus cases with a comparator 3 sigma low ended in a CMA time-out with no error on the data. The sum keeps its 10% to 90% and each comparator must fire on at least 8 samples of 2048, and those dies and cases then locked with no PRBS31 error.

Tap 0's sign against the decision on offset dies
   The rule that held tap 0's sign to the data decision on all but 64 of 2048 samples kept comparator-offset dies in ADAPT until a CMA time-out. With the tap-sign offsets drawn at 3 sigma (30 to 40 mV at the tap, about a one-bit pulse at x0) the two differed on 5% to 17% of the samples of lanes whose eyes were open (logic bench cases at tt, model, 2026-12-22), while line noise gave 3% to 10%, so no limit separates them. The rule was dropped. Noise alone now fails in the inner-eye check with cause 5, and every drawn die locks with no PRBS31 error.

Benches
-------

Slicer offset sigma printed from a constant
   slicer.sigma_one_fin_mv printed the bench's own 20 mV. It is read back from the delvtrand values of the deck that ran, scaled by the square root of each device's fins (20.46 mV at tt).

Tap linearity without mismatch
   ffe.tap_inl_lsb read about 7e-5 LSB because identical units with no mismatch are linear by construction. Measured over the offset seeds it would add about 20% to the ffe bench's run time, so the figure was dropped. No row used it.

Lane operating point with behavioural sources
   The lane transient was moved to behavioural PWL sources, which set no breakpoints, so that the clock corners every few picoseconds stop cutting its step (at tt the lane took 31,072 Newton iterations in place of about twice that, with the same 256 bits error-free and the eye at y 0.8% lower). With the logic's codes of a later run (data code 8, taps 9, −3, 3, −2) the transient's operating point was not found: dynamic and true gmin stepping and source stepping all failed, with nan on the pads. The same deck with PWL voltage sources converged, and so did the behavioural one with each source's starting level carried by a DC voltage source in series, which is what the lane deck now uses.

Trip deck with one modulus comparator on s
   The cmp bench's trip search gave each code's DAC a hi and a lo comparator but each s only the comparator under test, so the DAC level took the kick of a second comparator that s never saw. With the 2 kohm comparator this hardly mattered, but with 64-fin inputs it put the trip points 11.6 to 22.8 mV below R at tt (trip search run outside the bench on the schematic, 2026-12-22), and with 96-fin inputs the search found no bracket at code 20. Each modulus comparator under test now has a DAC and a slicer copy of its own, and its s and DAC also carry a comparator of the other kind, as s and the DAC do in the lane. The same comparator then trips −4.73 to −0.39 mV from R at tt (cmp bench, schematic).

Lane step lost at ff
   At ff the lane transient lost its step at a 4 ps limit 3.07 ns into the run, with the channel's far end at padp named, whether the transmitter was a behavioural or a plain PWL source (the plain one failed earlier, at 1.41 ns). The bench then ran again at 2 ps, which took the ff lane to about 50 CPU minutes in the sign-off run of commit b301adb. A 3 ps limit is now tried before 2 ps. At ff it ran through, with the same 256 bits error-free, 115.72 mV of eye at y against 115.77 mV at 2 ps and the same comparator samples (one run outside the benches of the sign-off run's ff deck, 1163 CPU s on a loaded machine).

Transmitter ramp past its last point
   A behavioural source's pwl() does not hold its last value: past its last point it runs on along its last segment. The transmitter's last point lay at 20.70 ns on a 15 ps edge, and the lane transient runs to about 25.2 ns, so the pads were driven along that edge to hundreds of volts for the last 4.5 ns (y at tt fell from about 70 mV to −2 mV at 24.5 ns, and the supply current from 23.4 to 16.0 mA). The ramp reached the pads about 8 UI after the last checked bit, so the bits and the eye were read before it, but the energy window and the last comparator samples ran into it. Each behavioural source now ends with a point that holds its last level.

Delay bench stopped before its trim sweep
   On the ss die with the passives at 0.85 a section gain of 0.44 left x2 short of ±60 mV in the level sweep, and the delay bench ended at that measurement without sweeping the trims (``make trims``, schematic, 2026-12-22). A transfer that cannot be read is now one of the bench's failures and the trim sweep still runs, so a die's trim nearest 62.5 ps is found even where its gain is out of range.

Lane
----

Edge votes off balance with the model's interpolator code
   The model's 0 ppm search picks the data interpolator code whose edge votes balance best, but over the 256 checked bits of the transistor lane the votes read −14.1% at tt (code 9), +35.9% at ss (code 60) and +4.7% at ff (code 50), where 10% is the aim. Recomputed on the lane's own PRBS7 bits, the model gives +9.3% at tt and +6.2% at ss for the same codes, so the pattern is not the cause. The lane's slicer input crosses zero within 0.5 ps of the model's at tt (mean of 119 crossings, 1.0 ps spread), and the clock offsets that the lane's load adds move by 0.5 ps at most between code 0 and the chosen codes. Timing the slicer aperture against the input's zero crossing in place of the start of its 5 ps step moves it 2 to 3 ps later and predicts −25% at tt, −22% at ss and −19% at ff, which brackets the lane at tt and ff but leaves ss 2 to 3 codes apart. The cause at ss is not found, so the row stays open and the aperture is measured as before.

Edge votes a staircase in phase at a fixed code
   The transistor lane holds one interpolator code, its devices are silent in transient, and its 128 checked transitions cross zero within about 4 ps of each other, so its edge votes move by 30 to 80 points from one code to the next (1.95 ps). The row is met only where the lane's balance point lies within about 0.3 ps of a code. The deck's code has been chosen in three ways, each printed by the lane bench (``signoff sim signoff/lane.toml lane --at wire_c=1.5e-16``):

   1. The model's 0 ppm search for the best-balanced code (the entry above): −14.1% at tt, +35.9% at ss and +4.7% at ff.
   2. The most frequent data code over the last 256 words of the logic's 0 ppm case on the model: −59.4% at tt (code 9), +29.7% at ss and +3.1% at ff in the sign-off run of 2026-12-21, with the model at −45.5% at the tt code on PRBS31.
   3. The code from the mean of the CDR's phase accumulator over the last 2048 words of that case. The code whose span holds the mean was code 9 again at tt (mean 9.03 steps), and the lane read −59.38% (commit e902570 with the change), the model −39.06% on the same PRBS7 bits. The loop applies the accumulator's top six bits, so the code it applied on average lay half a step below the mean, at 8.50. The deck now takes whichever of the two codes either side of that average has the model's noiseless edge votes nearer balance. With the later lane transient (commit ff2b9f3 at tt and ff, 6217da0 at ss) this read −14.06% at tt (code 8, average 8.37), +28.12% at ss (code 59, average 58.80) and +37.50% at ff (code 49, average 49.03).

   The lane bench now prints, beside the balance, where the lane and the model put the edge decision and the crossings of s (lane figures from the schematic and model figures from the model, on the same 256 bits):

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt, code 8
        - ss, code 59
        - ff, code 49
      * - edge vote balance, lane and model (%)
        - −14.06, +21.88
        - +28.12, −10.94
        - +37.50, +6.25
      * - median zero crossing of s less the edge decision, lane and model (ps)
        - −0.30, +1.27
        - +1.70, −0.30
        - +0.82, +0.16
      * - edge decision after eck's crossing, lane, and the model's slicer aperture (ps)
        - 9.13, 6.50
        - 12.38, 10.50
        - 6.40, 4.50
      * - lane's zero crossings of s less the model's (ps)
        - +0.84
        - +3.12
        - +0.82
      * - eck_p and eck_n against the model's phase table (ps)
        - −0.17, −0.09
        - −0.10, −0.20
        - −1.23, −1.28

   The crossings of s were compared offline from the runs' own waveforms with the bench's function, which was added after those runs. Read at its own edge decisions moved by the model's phase step to each neighbouring code, the lane's s gives +54.7% at code 7 and −12.5% at code 8 at tt, and +37.5% at code 49 and −29.7% at code 50 at ff, so no code meets the row at tt or ff. At ss it gives +32.8% at code 59 and +4.7% at code 60, so there the model's timing put the choice one code early. The model decides 1.9 to 2.6 ps earlier than the lane after the clock crossing, which is about the 2.5 ps that the aperture run leaves out by timing its 5 ps input step from the step's start and not from its zero crossing, and its s crosses 0.8 ps (tt and ff) and 3.1 ps (ss) earlier than the lane's. At ff the lane's eck also crosses 1.2 ps ahead of the model's phase table, which elsewhere holds within 0.3 ps. Of the 3.1 ps at ss, 2.1 ps remain when the deck of the pulse runs, with its slicers on static clocks, carries the lane's bits at the lane's codes (one transient run outside the benches), so they lie in the model's single-tap pulses and their sum (case C4 of the design review), and about 1 ps comes from the lane around the front end. These errors partly cancel. The row stays open: the code grid puts it out of reach at tt and ff, and at ss a choice that follows the lane needs the model's pulses and aperture to agree with the transistors within about 0.5 ps.

Edge votes on the die of seed 1 before its comparator offsets reached the model
   In the first ``make mismatch`` run of seed 1 at tt (schematic, 2026-12-22), with the die's comparator offsets not yet in the model, the logic chose data code 7 on the die's model and the lane read +37.5% of edge vote balance against the row's 10%. The lane's own s gave −4.7% at code 8, so this is the staircase of Edge votes a staircase in phase at a fixed code. With the die's offsets in the model the mean applied code was 8.08, the deck took code 8 and the lane read 0.00%.

No operating point on the die of seed 1
   In the second ``make mismatch`` run of seed 1 at tt (schematic, 2026-12-22), the die's comparator offsets reached the model without the nominal decks' figures taken off, and the logic chose taps 8, −3, 4, −3 with data code 8. The lane transient found no operating point at 4, 3 or 2 ps: dynamic and true gmin stepping and source stepping failed, and then the transient's own operating point lost its step, with every node of the lane diverging. The same deck with nominal devices found its operating point by dynamic gmin stepping (a 5 ps transient run outside the benches). With the nominal figures taken off, the logic chose taps 8, −4, 4, −3 at the same data code and the die's lane ran. Not mended: whether the lane deck finds its operating point depends on the die and the codes, so a die whose codes land where it does not is left without lane figures.

Adaptation comparators
----------------------

Lane supply lost past the hundredth node
   ngspice turns a node past the 100th on an instance line into a parameter reference when it bears a parameter's name. With 108 ports the lane's vdd became {vdd}, so the lane was unpowered and its operating point failed or made no sense. The lane deck's supply node is vdd_lane, and a test checks that no node past the 100th on the lane's instance line bears a parameter's name.

No operating point with the strobe divider
   The divider on c and cb that picks the strobe's byte left the deck with clocking, deserialiser and comparators without an operating point. The lane deck sets an initial condition on c and cb.

Skew deck without an operating point when cold
   The cmp bench's skew deck holds the clocking level with the comparator strobe, the deserialiser and the comparators, and it was started only by holding the slicer clocks at fixed levels and c high. At ss, −10 °C and 0.665 V with the passives at 1.15 and at 0.85, its operating point failed at the 2 and 1 ps limits, reported as trouble with node ibias (``make crossed-blocks``, 2026-12-23, schematic). The deck now starts like the lane's clock load deck (Clocking, Operating point of the clock load deck when cold), with the clocks resting high and both converters' pairs set to match. Every latch, divider and slicer starts as there, the modulus and tap-sign comparators start low while the strobe is low, and the slicer copy on the modulus level starts on that level's sign. The three blocks are started together, because the strobe latch takes its enable from the comparators' gates, and a gate passes its level on without an initial condition of its own.

   The start fixes the dividers' phase, which put the first strobe 0.58 ns into the run at tt against 0.95 ns before, so the steps of s and the taps and the end of the run are 625 ps later, which keeps the same four checked samples. At tt every figure that the cmp bench printed was the same as before to the printed digit, except the DAC level under the strobes (91.89 to 171.56 mV against 91.91 to 171.58 mV), whose extremes fall on other time points of the longer run (cmp bench at tt, schematic, 2026-12-23). The skew deck run on its own at ss and ff before and after the change gave the same strobe skew, chop timing and samples, with the DAC level's extremes within 0.02 mV (schematic, 2026-12-23). At ss, −10 °C and 0.665 V the skew deck then ran in the cmp bench, with the strobe 1.82 ps after dck_p with the passives at 1.15 and 1.83 ps at 0.85 (schematic, 2026-12-23), and on its own at 1.15 it found four samples without a mismatch. Not mended: in the same cmp bench runs the tap-sign offset deck (chains) found no operating point at either crossing, as it had not in ``make crossed-blocks`` behind the skew deck's failure, so the bench still stops there. Outputs started low on its 62 sign comparators did not help in one run outside the bench. That deck has its own start now (next entry).

Tap-sign offset deck without an operating point when cold
   The tap-sign offset deck holds 62 chains of swap, isolation stage and sign comparator, one for each seed and the control in each chop state. On the ss die at −10 °C with the passives at 1.15 its operating point failed after gmin and source stepping, reported as trouble with node ibias (the deck run on its own, schematic, 2026-12-23). These starts were tried on that deck outside the bench, and each failed the same way: the sign comparators' outputs started low, those outputs with each swap's nand pair started in the state its chop input gives, the same with vbn and ibias started at their level, and a .nodeset of every node of every copy from the operating point of a deck with two copies. On a part of the deck with 16 copies, which failed as the whole did, a 1 TΩ shunt on every node (rshunt) and the deck without KLU failed too. No copy was at fault. Two copies, 8 copies and 15 copies found their point, while 16 copies of state 0 did not, so the gmin stepping that one chain gets through stalls once enough nearly floating nodes share the matrix. Those nodes are the off stack of each swap's idle nand, the drain of the load device on each comparator output, and the comparator's tail and reset nodes while the strobe is low.

   The deck now starts every chain as a settled power-up leaves it with the strobe low. Each sign comparator starts low with dp, dn, setb and rstb at the supply, each swap in the state that its chop input gives with the off stack of its idle nand at 0, and each load's drain at 0. Without the comparator's reset nodes the start still needed source stepping and 4.7 minutes to find the point. With them dynamic gmin stepping finds it. At tt every seed's offset in both chop states is the same as before to the printed digit, and the deck took 167 s of CPU against 208 s (schematic, 2026-12-23).

Systematic offset from an ideal reference
   In the offset bench cmp_mod showed +19 mV on every seed, because s went through 1 kΩ while the reference was ideal, so kickback landed unevenly, and the 31 copies sharing one reference resistor made it worse. Each copy's reference now has its own 1 kΩ source.

Modulus DAC current reference 12% low
   With a 4-fin lvt input pair the reference amplifier's output device fell into triode and the reference voltage missed its target by 12%. It has a 2-fin rvt pair and a 32-fin slvt follower.

Interpolator bench without the strobe's latch
   The clocking level gained a dlatch for the strobe's enable, and the pi bench's cell list did not carry dlatch, so the bench stopped on an unknown subcircuit in the sign-off run. The list now holds it, and the bench reads 1.72 ps of INL at tt.

Modulus level kicked during sampling
   The two modulus comparators moved the DAC level by about 15 mV inside the sampling window. 300 fF on each DAC output holds it within 1.3 mV.

Modulus comparators decide above R in the lane
   In the lane runs of the sign-off at tt and ss, the modulus comparators stayed low on 4 and 7 samples whose s lay 21 to 32 mV above R (135.5 mV at code 14), while the tap-sign comparators and the data bit agreed on every sample. A lane run at tt on 2026-12-21 fired neither of them on any of its 25 samples, and the cmp bench's trip search, which drives s from the gain stage with a data slicer on the same strobe, could not make the hi comparator decide high 80 mV above R. Three causes were traced on transistors at tt. Both input pairs shared one tail and ran in weak inversion, so at |s| = R each pair was fully steered and the decision rested on its nearly-off devices, whose currents the pairs' common modes set exponentially: with the DAC's common mode 11 mV above that of s (548 against 537 mV), the trip point moved about 50 mV up with s through 950 ohm and no slicer. The data slicer on dck_p kicks s by about 27 mV in common mode and 20 mV differentially in the 20 ps after the strobe, while the comparators integrate, and the 300 fF on each DAC output kept the level from taking a like kick, which alone was worth more than 20 mV. At balance the comparator also alternated its decisions from strobe to strobe, about 17 mV of hysteresis on a 250 ps ramp.

   Each of the four slvt input devices now has its own 2 kohm to one strobed switch, so both pairs stay linear out to R at code 20 and a common-mode shift of either input moves its two devices alike. A copy of the data slicer on the DAC outputs is strobed with the comparators, and the 300 fF are gone, so the level takes the kick that s takes. The cmp bench's trip search, run on its own for the hi comparators at codes 8, 14 and 20 (schematic, worse of the two previous decisions), then gave −1.1 to −0.6 mV from R at tt, −8.4 to −4.4 mV at ss and +4.1 to +12.6 mV at ff, where most of the error is the DAC's level, which follows vdd. The previous decision moves the trip point by 0.7 mV at most. In the lane (``signoff sim`` lane at wire_c = 0.15 fF, 2026-12-21, schematic) comparator_check reads 0 of 25 samples at tt, with 64 decisions near a threshold, and 0 of 24 at ss, with 52, and the energy reads 0.986 pJ/bit at tt. At tt the comparators fired from 2.8 mV below R and stayed low from 9.3 mV below it. The lane was not run at ff with this design.

Modulus comparator early at ff
   In the whole run of 2026-12-22 (commit b57e054, and again on 0500f81) the lane bench at ff found one of 24 comparator samples wrong: the low modulus comparator fired with s at −115.2 mV at its reading instant (the strobe plus the slicer's 4.5 ps aperture), 20.3 mV inside R = 135.5 mV and so just outside the 20 mV band that is counted apart. s rose about 5 mV/ps through the strobe and read −134 mV 4 ps earlier, so the comparator decided on s about 4 ps before the data slicer's instant. The run before the delay line's gain codes put no sample there. Not mended: the comparators' timing against the slicer is open with strobe_skew, and comparator_check stands on the pending list.

Modulus comparator offsets with a resistor under each device
   With the 2 kohm source resistors the input stage's gain falls several times, so the latch's own offset counts for more at the input: over 30 seeds at tt one seed lay past the offset ramp's 60 mV, which failed the bench. The ramp now spans 90 mV in 3 mV steps with the same 61 strobes, and on it the modulus comparator's offsets reach 75.2 mV at 3 sigma (48.7 mV before), the worst seed 67.5 mV (cmp bench at tt, 2026-12-21, read from its offset run because the bench ran past its 30 minutes). A 1 kohm resistor with the latch's pair and loads doubled gave 35 mV at 3 sigma over seeds 1 to 10 (42 mV for the 2 kohm design on the same seeds) and trip points 2.8 to 4.1 mV below R at tt, but it has not been run at ss or ff nor in the lane. The comparator was then redrawn with larger devices (next entries).

Modulus comparator offsets from the cross pair
   A sensitivity run of the 2 kohm design (each device's threshold moved by 10 mV in turn, the bench's offset search at tt) put 23.0 mV of the 25.4 mV offset sigma in the 8-fin cross pair, which reached the input at 2.3 times its own threshold offset, and about 10 mV in the four 16-fin inputs. Larger inputs alone did not help: with 64-fin inputs, 500 ohm and the 24-fin switch the cross pair still gave 11.4 mV of sigma, and with the cross pair and loads doubled as well the comparator no longer decided within the strobe. The cross pair's share falls with more gain per current in the inputs (rvt or lvt in place of slvt, less source resistance) and with a larger slvt cross pair, while rvt or lvt cross pairs of the same size counted for more. A double-tail comparator (an integrating input stage and a separate latch on its own pmos tail) was also tried, and its latch's pmos pair reached the input at 4.5 times, about 100 mV at 3 sigma. These were netlist variants of the cell, run with the bench's offset search outside the bench at tt on 2026-12-22.

Modulus comparator resets too weak at ss
   With 48 to 64-fin cross pairs and 16-fin loads, 2-fin resets left setb or rstb up to 52 mV low at the next strobe at ss in the 190 ps between the offset deck's strobes, and the comparator repeated its previous decision for inputs up to 20 mV past its threshold. With 4-fin resets it still repeated its decision at 1 mV. The resets have 6 fins (netlist variants at ss, 2026-12-22).

Modulus comparator with rvt inputs
   96-fin rvt inputs on 167 ohm with a 48-fin cross pair gave 17.6, 18.7 and 17.8 mV at 3 sigma at tt, ss and ff (offset search over seeds 1 to 30 outside the bench), but the cmp bench at tt (2026-12-22, schematic) found no 1 mV bracket at code 20 after 10 runs, the trip point lying near 152 mV against R = 193.5 mV. Most of that was the trip deck (Benches, Trip deck with one modulus comparator on s). In a deck with both comparators on s, the trip point still lay 12.4 mV above R at code 20, because the lower rvt device nearly turns off at R/2 below the common mode and the DAC's common mode sits 11 mV above that of s. lvt inputs with 250 ohm gave −4.7 to +5.1 mV in the same deck.

Modulus comparators kicking the DAC level
   With 96-fin lvt inputs on 250 ohm (18.8, 18.9 and 18.7 mV at 3 sigma at tt, ss and ff, seeds 1 to 30 outside the bench) the cmp bench's skew deck, run on its own at tt on the schematic's netlist with the resistor named at the end of this entry, found two of its four samples wrong (2026-12-22): the hi comparator fired with s at +102 mV and the lo comparator with s at −102 mV, 34 mV inside R. The DAC level fell from 136.7 to about 97 mV within 20 ps of the strobe while s moved by less than 10 mV. The likely cause is that both comparators carry the reference pair the same way round, so when both decide low their falling dn nodes pull refp down together, while on s, where they are wired in opposite senses, their kicks cancel. Dummy devices of 48 and 96 fins from each gate to the opposite drain did not help (two samples wrong in both). The inputs are 64 lvt fins on 375 ohm, which gave no wrong sample, and 21.1 mV at 3 sigma at tt and 21.2 mV at ss outside the bench. In the cmp bench at tt the same deck first found no operating point with this comparator, because ts floats while the switch is off, and 1 Mohm from ts to ground mended it.

Modulus comparator trip point far from its DAC's level at ss
   With the 64-fin lvt inputs on 375 ohm the cmp bench at ss (2026-12-22, schematic) stopped because its trip search found no 1 mV bracket at code 20 in ten runs: the comparators decided low at 207.98 mV and high at 210.12 mV, against R = 193.5 mV and a DAC level about 176 mV at ss. At ss s sits at 483.7 mV and the DAC's outputs at 524.4 mV, and these inputs follow a common-mode difference more than the 2 kohm design did (a reference 41 mV above s moved the trip point at code 20 by +24.8 mV, against +13.3 mV for the 2 kohm design, in an ideal-source deck outside the bench). The search now runs up to twelve times, which brackets a trip point up to 62 mV from its centre. The common-mode difference itself is not mended.

Modulus comparators sampling late behind their strobe buffer
   A step of s through the threshold, moved in 1 ps steps against one strobe, shows the instant at which each comparator samples (ideal sources through 1 kohm, outside the benches, 2026-12-22, schematic). The redrawn modulus comparator samples 18.5, 23.5 and 14.5 ps after the strobe's mid-edge at tt, ss and ff, and a data slicer on the same strobe 10.5, 13.5 and 7.5 ps after it, so the modulus comparators now decide on s 7 to 10 ps after the data slicer. The 2 kohm design sampled 3.5 ps after the strobe at ff, about 5 ps before the slicer in the same run, close to the 4 ps that the lane bench found. Most of the delay is the local buffer, and a buffer of twice the size (20 fins on the strobe) moved the instant at ff by only 2 ps. It is not mended, and the lane bench has not been run with this comparator.

Modulus comparator offset above its bound on the hot ff dies
   With a 64-fin slvt cross pair, 16-fin loads and 6-fin resets the modulus comparators' offset read 22.84 mV at 3σ on the ff die at 110 °C and 0.665 V and 22.61 mV on the ff die with the passives at 1.15, against 22.5 mV (``make crossed-blocks`` of commit e06feb0, 2026-12-23, schematic). The offset search over seeds 1 to 30 with only one group of devices mismatched at a time put 17.52 mV at 3σ in the four input devices, 15.82 mV in the cross pair, 5.49 mV in the loads and 1.57 mV in the resets, on the ff die at 110 °C and 0.665 V. The same search on whole netlist variants of the cell read:

   .. list-table::
      :header-rows: 1

      * - Variant
        - ff, 110 °C, 0.665 V (mV)
        - ss (mV)
      * - as drawn
        - 22.84
        - 21.88
      * - 96-fin cross pair
        - 21.67
        - not run
      * - 96-fin cross pair, 24-fin loads
        - 21.29
        - not run
      * - the same with 8-fin resets
        - 21.38
        - not run
      * - 80-fin inputs
        - 21.15
        - not run
      * - 128-fin cross pair, 32-fin loads, 6-fin resets
        - 20.55
        - 17.63
      * - 128-fin cross pair, 32-fin loads, 8-fin resets
        - 20.59
        - 20.25 (29 seeds)
      * - 160-fin cross pair, 40-fin loads, 10-fin resets
        - 19.98
        - 19.33
      * - 80-fin inputs, 128-fin cross pair, 32-fin loads, 8-fin resets
        - 18.80
        - 18.52

   Two of these failed at ss. With the 128-fin pair and 8-fin resets one seed's decision changed after the 95 ps read, which stops the bench's search. With 6-fin resets the same pair read 2.6 mV less than with 8, so the comparator leaned to its last decision, as the 64-fin pair did on 2 and 4-fin resets (Modulus comparator resets too weak at ss). The 80-fin inputs gave the most margin but were not taken, because larger inputs kick the DAC level harder (Modulus comparators kicking the DAC level), and they were not run in the skew deck. The comparator now has a 160-fin cross pair, 40-fin loads and 10-fin resets, and its input stage is unchanged. These variants ran in one deck for each corner outside the bench, on 2026-12-23 and 24 (schematic).

   The cmp bench on this comparator (commit 706449a, schematic, 2026-12-24) reads 19.47, 19.33 and 19.61 mV at tt, ss and ff, and its offset deck alone reads 19.98 mV on the ff die at 110 °C and 0.665 V and 19.87 mV on the ff die with the passives at 1.15. Kickback, strobe skew, the chop timing and the swap's settling read as in the datasheet's table, and none of the four function samples is wrong at any corner. The trip points moved. The worst trip error reads +4.17, +14.30 and −5.56 mV at tt, ss and ff. At tt the trip search on the former comparator, run on its own in the same tree, read −4.72, −4.43 and −0.74 mV at codes 8, 14 and 20 after a low decision, against −2.76, −0.71 and +2.22 mV now, so the larger latch trips about 2 to 4 mV higher. The previous decision now moves the trip at code 20 by 1.95 mV at tt and 1.57 mV at ff, against 0.98 mV at tt before, because the resets grew less than the latch. The model bench and the lane bench have not been run with this comparator, so the model's trip errors and the lane's comparator_check are not checked on it.

Trip search that stalled at code 20
   The cmp bench's trip search sets each modulus comparator's drive from a run of the gain stages alone. In the whole trip deck s then came out about 1% below the asked level, 2 mV at code 20, which is more than the search's 1 mV bracket, so the bisection on the asked levels kept testing the same s and never closed (cmp bench at tt, 2026-12-21, schematic). Each run now corrects each modulus comparator's drive by the level that it found at the strobe.

Strobe late on its load at ss
   The modulus comparators' rework raised their strobed switch from 6 to 24 fins and put a copy of the data slicer on the DAC outputs on the strobe, so one 16-fin gate drove about 120 fins of gate on the strobe (the two modulus comparators 56, the slicer copy 32 and the four tap-sign comparators 32) while dck_p, from an equal gate on the same dclk_p, carries about 41. At ss the strobe's 20 to 80% rise took 11.9 ps against 6.2 ps on dck_p, and it crossed half the supply 3.23 ps after dck_p, past the 3 ps of strobe_skew (2.31 ps at tt and 2.00 ps at ff). Two gates driving the strobe in parallel, with a second idle gate on each of dclk_n, eclk_p and eclk_n so that all four clocks still see equal loads, brought the cmp bench's skew deck to 0.46 ps at tt, 1.61 ps at ss and 0.33 ps at ff, with no comparator sample wrong and dck_p 0.5 ps later at ss (schematic, 2026-12-21). In the next whole run the lane bench's clock-load deck then found no operating point at ff (dynamic and true gmin stepping and source stepping all failed, with a singular matrix at the output stage of the eck_p gate), and neither KLU nor initial conditions on the strobe and the idle outputs helped, so the second gates were taken out again and strobe_skew stands on the pending list. Two other mends were run at ss and dropped: a 12-fin switch in cmp_mod gave 2.51 ps but changes the comparator, whose offsets and trip points were not rerun, and 32-fin output stages in every ckgate gave 2.10 ps with every slicer clock 1.9 ps later. Each modulus comparator now drives its switch and resets from a two-inverter buffer of its own, whose input is 10 fins of gate where the comparator put 28 on the strobe, so the strobe carries about 84 fins, and the cmp bench reads 1.63 ps at tt, 2.26 ps at ss and 1.42 ps at ff with no comparator sample wrong (2026-12-22, schematic). The lane bench has not been run with this comparator.

Swap that kicked its tap
   The first cross switch ahead of the isolation stage had 4-fin slvt switches driven by 2-fin nands. In a deck of its own at tt (a 20 mV tap through 600 ohm a side into cmp_chop, cmp_iso and cmp_sign, the swap changing midway between strobes, schematic, 2026-12-22), each swap moved the tap by 2.68 mV differentially, against 0.024 mV for the same path without the swap, which is past the 2 mV of comparator_kickback. The isolation stage's input charge reached the tap within a few picoseconds as the other pair turned on. With 1-fin pull-downs in the nands, 5 fF on each pair's gate node and 8-fin switches the same deck read 0.99 mV at tt, 0.53 mV at ss and 1.56 mV at ff, but the rate at which a pair turned on followed the corner, and at ss the cmp bench found the isolated taps within 1 mV only 76 ps before the next strobe. Each nand now pulls down through a 1-fin tail on vbn into 2 fF, so a pair turns on over about 100 ps at a rate that the bias sets, and the deck reads 0.75 mV at tt, 0.52 mV at ss and 1.00 mV at ff, with the taps within 1 mV 217, 241 and 193 ps after the swap.

Equalising the isolation inputs during a swap
   A 4-fin pmos across the isolation stage's inputs, on through its own nand while both pairs were off, was meant to halve the charge that the tap supplies at each swap. In the same deck it raised the kick to 1.61 mV at tt and 1.68 mV at ff (schematic, 2026-12-22), and it was dropped without a closer look at the cause.

Kick deck stopped at ss by the chop source
   With the swap's control driven straight from an ideal source, the cmp bench's kick deck stopped at ss on its last time point with the time step too small at that source's branch (cmp bench at ss, 2026-12-22, schematic), while tt ran through. The control now comes through 50 ohm, as the strobe does, and the deck runs at ss.

Swap settling read from a tap step
   The cmp bench first timed the swap's settling in its skew deck, from each chop change until the isolated taps stayed within 1 mV of their value at the next strobe. At ss the strobe divider started a phase later than at tt, so the deck's taps stepped 53 ps before each strobe, and the figure read 378 ps against 372 ps between the chop change and the strobe (cmp bench at ss, 2026-12-22, schematic), which was the tap step and not the swap. The settling is now timed in the kick deck, on a copy with a 40 mV tap held still, and reads 252.5 ps at ss. The skew deck gives only the chop change's place between the strobes.

High modulus comparator early on the die of seed 1
   In ``make mismatch`` at tt (schematic, 2026-12-22) the lane on the die of seed 1 found one of 24 comparator samples wrong. The high modulus comparator fired with s at 113.9 mV at its reading instant (the strobe plus the slicer's 7.5 ps aperture), 21.6 mV below R = 135.5 mV, while s fell about 5 mV/ps and read 135.1 mV 4 ps earlier. The comparator therefore decided on s about 4 ps before the data slicer's instant, as the low one did at ff in the whole runs (Modulus comparator early at ff). The die's own hi offset of +5.42 mV would make it fire later, not earlier. Not mended, with comparator_check and strobe_skew on the pending list.

Tap-sign offset larger than a tap's pulse
   The isolation stage had an 8-fin lvt pair on 2 kohm loads, with a gain of 1.2 to 1.5, and the sign comparator a 16-fin rvt pair. The pair alone carried about 30 mV at 3 sigma at the tap, and the comparator's 28 mV was divided only by the stage's gain, so the cmp bench put the path's offset at the tap at 36.2, 39.2 and 35.0 mV at tt, ss and ff (commit 9c8bcd9, schematic). A tap's one-bit pulse at x0 is about 33 mV at tt, and in the model a die whose tap-sign offsets sit at 3 sigma in one direction fails to adapt at 30 to 40 mV. The swap removes the offset's mean from the update but not the sign information that the offset hides. The isolation pair now has 48 lvt fins a side under cascodes, for a gain of 2.9 to 3.9, and the sign comparator a 32-fin lvt pair, which with the slvt cross pair below brought the path to 12.99, 14.33 and 12.80 mV at tt, ss and ff (cmp bench, commit 13ccc90, 2026-12-22, schematic).

Larger isolation pair without cascodes
   A plain 48-fin pair on the 7.8 fF loads moved the tap by 1.62 mV at tt and 2.03 mV at ff for a 20 mV tap (the cmp bench's kick deck run on its own, 2026-12-22, schematic), past the 2 mV of comparator_kickback. At a swap the tap supplies the charge of the stage's inputs, and the gain of 3.7 multiplied the gate-drain capacitance, so each gate loaded its tap with 3.6 fF. Cascodes with their gates on vdd bring that to 2.4 fF and the kick to 1.47 mV at tt and 1.78 mV at ff. With the cascodes' drains on the outputs the 7.8 fF loads made the isolated tap 27 ps late at tt, and 3 fF brings its latency error back to that of the previous stage.

Sign comparator slow at the isolated tap's common mode
   The 48-fin pair takes the isolation stage's tail out of triode, so its outputs sit at 0.46 V at ss against 0.51 V before. Behind it, the 16-fin rvt sign comparator of seed 22 was still changing its decision at the 95 ps read after a strobe with 1 mV at the tap, and the tap-sign offset search stopped at ss (the cmp bench's tap-sign offset deck run on its own, 2026-12-22, schematic). A 32-fin lvt pair resolved there, but in the comparator's own offset search at ss seed 29 still changed its decision after 95 ps at its last 0.5 mV step, and the cmp bench failed (cmp bench at ss, commit 06ee38e). The original comparator has the same hazard. In that search alone at ss, without the modulus comparators, it left 16 decisions unsettled 80 ps after the strobe and 2 after 95 ps, and with the 32-fin lvt pair 7 and 2. An 8-fin slvt cross pair starts to regenerate as soon as dp and dn fall, and it left none unsettled at 80 ps, so the sign comparator's cross pair is slvt.

Swap settling slowed by the larger isolation stage
   In the whole run of commit 0323c33 the swap settled its tap's isolated copy within 1 mV 96 ps before the next strobe at ss (153.4 ps at tt, 201.4 ps at ff), short of the 100 ps of its row, against 120 ps at ss with the 8-fin isolation stage. The 48-fin cascoded stage loads the swap's outputs more, and the swap's pairs still turn on over about 100 ps at a rate the bias sets. Not mended: the turn-on rate is not retuned, and chop_settling stands on the pending list.

Trip search preset short of the trip point on a hot ff die
   On the ff die at 110 °C and 0.665 V with the passives at 1.15, the model bench stopped in its trip search because the first strobe of hi20h did not decide high (make crossed of commit 9095f17, 2026-12-22). The comparator did decide, with its outputs at the rails at both reads, but low. The preset was asked 80 mV past R at the combiner, and the gain stage compressed it to 230.9 mV at s, 37.4 mV past R and 31.7 mV past the DAC's level of 199.2 mV, while the comparator trips about 41 mV past R there. Two causes put the trip point that high. The passives lower s through the gain stage's loads and leave the DAC's common mode alone, so s sits at 475 mV and the DAC's outputs at 509 mV. The gain stage's conducting side also sits only 80 mV above its tail (124 mV at tt), so the comparators' own kick takes s from 222 to 139 mV in the 30 ps after the strobe, against 222 to 199 mV from an ideal 1 kΩ source, while the level falls from 199 to 149 mV. With the DAC's outputs moved down to the common mode of s the trip point at code 20 fell by about 20 mV, and with s from ideal sources through 1 kΩ it lay 10 to 20 mV below the DAC's level (decks outside the bench at that crossing, schematic, 2026-12-23).

   The search now sets each modulus comparator's preset at s, 80 mV past its DAC's level, with up to six runs of the gain stages alone, and asks each test at the combiner level that the earlier runs of the whole deck put at that s. The drive correction by the last run's ratio, which overshot in the compression and left hi20l without a 2 mV bracket after twelve runs, is gone. The first-strobe check is unchanged. The model bench's search, run on its own through ``signoff sim`` with its 2 mV bracket (schematic, 2026-12-23), reads these hi and lo trip errors against R, equal for both comparators. The figures before come from commit 6325eab and those after from commit d5ef88f.

   .. list-table::
      :header-rows: 1

      * - Die and conditions
        - before, codes 8, 14, 20 (mV)
        - after, codes 8, 14, 20 (mV)
      * - ff, 110 °C, 0.665 V, passives at 1.15
        - stopped at hi20h
        - +19.30, +33.66, +41.01
      * - tt, 25 °C, 0.70 V
        - −4.23, −3.97, −0.65
        - −4.23, −3.97, −0.25
      * - ss, 110 °C, 0.665 V, passives at 1.15
        - +3.46, +9.99, +15.91
        - +3.75, +10.48, +15.68
      * - ff, −10 °C, 0.735 V, passives at 0.85
        - −9.71, −14.37, −14.03
        - −9.52, −14.48, −13.62

   The cmp bench's own search at ss (1 mV bracket, tap-sign comparators included) closed in eleven runs with +4.24, +10.00 and +16.13 mV. At codes 14 and 20 the hot ff die lies outside the 20 mV band of R that the comparators are meant to hold, and neither the common-mode difference nor the gain stage's headroom is mended. The model bench has not been run at that crossing since.

DAC common mode held at that of s by a replica loop
   The DAC's units put the common mode of its outputs near vdd − 150 mV whatever the passives do, while s sits at vdd less the gain stage's tail current in its 950 Ω × rfac loads, so the DAC sat 40.7 mV above s at ss, 33.7 mV on the hot ff die with the passives at 1.15 and 10.9 mV at tt. A common-mode loop was drawn in mod_dac to close the gap. A quarter-scale copy of one side of the gain stage on vbn (two 950 Ω loads in series, a 24-fin slvt device as a diode and a 9-fin tail) set a node at the common mode of s. A two-stage amplifier compared it with the DAC's common mode, sensed through 1 MΩ × rfac from each output, and drove a 4-fin sink on each output behind a switch held on, so the units alone still set refp − refn. The loop can only sink, and where s sits above the units' own common mode (ff, and tt with the passives at 0.85) the sinks turn off.

   The model bench's trip search, run on its own through ``signoff sim`` with its 2 mV bracket, and the bench's DAC deck in the same run read these figures (schematic, 2026-12-23, before on commit cf78300). The hi and lo comparators gave equal errors, and the common modes come from the front end's operating point.

   .. list-table::
      :header-rows: 1

      * - Die and conditions
        - DAC less s, before and after (mV)
        - trip errors before, codes 8, 14, 20 (mV)
        - trip errors after (mV)
        - level errors before, codes 14, 31 (mV)
        - level errors after (mV)
      * - tt, 25 °C, 0.70 V
        - +10.9, −0.2
        - −4.23, −3.97, −0.25
        - −7.87, −9.72, −7.43
        - +1.09, +0.17
        - +0.77, −1.16
      * - ss, 110 °C, 0.665 V, passives at 1.15
        - +40.7, +4.0
        - +3.75, +10.48, +15.68
        - −6.70, −8.06, −8.30
        - −8.96, −21.71
        - −10.02, −25.57
      * - ff, −10 °C, 0.735 V, passives at 0.85
        - −22.6, −22.6
        - −9.52, −14.48, −13.62
        - −10.62, −15.64, −13.78
        - +12.08, +23.35
        - +11.93, +23.03
      * - ff, 110 °C, 0.665 V, passives at 1.15
        - +33.7, +2.8
        - +19.30, +33.66, +41.01
        - +10.68, +19.29, +25.48
        - +4.49, +5.83
        - +2.88, +0.92
      * - tt, 25 °C, 0.70 V, passives at 1.15
        - +31.7, +2.1
        - +3.70, +13.77, +25.67
        - −4.08, −2.02, +7.23
        - +4.24, +6.64
        - +3.42, +3.31
      * - ss, 110 °C, 0.665 V, passives at 0.85
        - +5.2, −2.2
        - −14.22, −22.03, −30.73
        - −16.29, −24.13, −32.97
        - −19.28, −43.76
        - −19.49, −44.43

   The loop held the DAC within 4 mV of s wherever it sinks and drew 136 µA more at tt. With the common modes together the comparators tripped 7 to 10 mV below R at tt, where the 11 mV gap had hidden this, and still 25.5 mV above R at code 20 on the hot ff die, where the gain stage's headroom remains (Trip search preset short of the trip point on a hot ff die). The level kept its spread with the passives. The cmp bench at ff met every row, but at ss comparator_function found 2 of 4 samples wrong (``signoff sim`` of the cmp bench at ss, schematic, 2026-12-23), because both modulus comparators fired with s at ±103.4 mV against a level of 125.4 mV. That deck drives s from ideal sources through 950 Ω at vdd − 163 mV, 18 mV above the front end's s at ss, and with s that stiff the comparators trip well below the DAC's level. Run on its own with s moved down (outside the bench), the deck still found 2 wrong samples with the DAC 4 and 10 mV above s and none with it 16 mV above, while the unchanged DAC passes there 22 mV above s. The loop was not taken and the DAC is unchanged.

Sources for a DAC common mode below that of s
   On top of the loop above, a pmos follower on the sinks' gate drove an 8-fin pmos source onto each output, so that the sources turn on as the sinks turn off. At ff the DAC came to 3.2 mV below s and the trip errors to −6.25, −6.61 and −4.62 mV at codes 8, 14 and 20, against −10.62, −15.64 and −13.78 mV with the sinks alone (same search, schematic, 2026-12-23). The source on refp, however, runs within about 40 mV of vdd at code 20 with the passives at 0.85, so it loses current and the level falls. At ff the level at code 20 read +5.1, +20.7 and +24.1 mV from its design value with the passives at 0.85, 1.0 and 1.15, against +16.5, +21.4 and +24.1 mV with the sinks alone (operating points outside the bench, schematic, 2026-12-23), and the search's DAC deck read −10.08 mV at code 31 against +23.03 mV. The level then spreads with the passives, which the DAC must not do, so the sources were dropped. The cmp bench was not run on this design.

High modulus comparator on a kicked DAC level at ff
   With the logic's taps 9, −3, 3, −2 at ff the lane bench found 3 of 24 comparator samples wrong, with 62 decisions near a threshold, in the whole run of commit 1bc4194 and again in ``signoff sim`` of the lane bench at ff on commit 20aa758 (2026-12-23, schematic). All three are the high modulus comparator, which fired with s at 111.7, 113.4 and 111.7 mV at the check's instant (the strobe plus the data slicer's 4.5 ps aperture), 22.0 to 23.8 mV below R = 135.5 mV. No other decision was counted wrong.

   The same deck was run again to 16.3 ns with the DAC's outputs and the high comparator's buffered clock saved (ngspice on the bench's own deck, schematic, 2026-12-23). At every strobe the DAC's level is 147.3 to 147.4 mV, 12 mV above R, with its common mode 19 mV below that of s. The comparator's buffered clock crosses half the supply 12.5 ps after the strobe. By then the level has fallen to 120 to 123 mV at every strobe, whatever s is, and its common mode lies about 52 mV below that of s. Within 20 ps it reaches 101 to 107 mV. On the three samples s was 119.0 to 120.3 mV at the strobe, dipped to 110 to 113 mV in the data slicer's own kick 4 to 8 ps after it, and was back at 115.8 to 119.6 mV 12.5 ps after it. The comparator therefore fired with s 15.9 to 19.7 mV below R against a level kicked down to about 123 mV. The trip search, whose s is held still, puts the high comparator 14.5 mV below R at code 14 at ff (printed by the same lane run).

   Two decks outside the benches (ff, schematic, 2026-12-23) place the cause. In a step deck with ideal sources and one 10 ps clock edge through 50 Ω, the data slicer samples 4.5 ps after the clock's mid crossing and the modulus comparator 12.5 ps after it, so the modulus comparators decide 8 ps after the data slicer, behind their strobe buffer (Modulus comparators sampling late behind their strobe buffer). In a deck of the DAC at code 14 with s held at 115 mV through 950 Ω × rfac and a data slicer on it, the slicer copy alone brought the level from 147.0 to 126.5 mV 4.5 ps after the strobe. With the two comparators added it read 121.0 mV 12.5 ps after the strobe. About 21 of the 26 mV that the level had fallen by then are the copy's, which fires on the strobe itself, while in the lane the data slicer's kick on s has largely passed when the comparators sample. The same two decks at tt and ss, with the corners' settings and the common mode of s at each, put the copy's fall 12.5 ps after the strobe at 21 mV at tt and 16 mV at ss, and the modulus comparator's sampling instant 10 ps after the data slicer's at tt. At ss the step deck gave no instant, because the comparator decided high at every offset.

   The check reads s where the architecture puts the comparators' decision, at the data slicer's instant, and against R, so the count is the circuit's. Its instant does fall inside the data slicer's kick, and read at the strobe these samples lie 15.2 to 16.5 mV below R, inside the band that is counted apart. The instant was not moved, because that would only turn the samples into near ones. Not mended. A later or smaller copy would raise the trip point at every corner, and at ss the trip search already puts it 10.48 mV above R at code 14 (Trip search preset short of the trip point on a hot ff die). The spread over the corners, which follows the common-mode gap between s and the DAC, must shrink before the copy can be retuned. Neither change was run.

   In the ``.ci/run`` of commit e6dfc4c (2026-12-24, schematic), with the modulus comparators' larger cross pair, the logic found taps 9, −4, 3, −2 at ff, and the lane bench found none of 24 comparator samples wrong, with 68 near a threshold (none of 25 at tt and of 24 at ss). The DAC's level still fell from 147.3 to 147.5 mV at the strobes to 107.3 to 111.6 mV within 20 ps after them, so the comparators' late sampling on a kicked level remains, and only these codes' samples kept clear of it. The row comparator_check is no longer on the list of open items, because nothing fails under it.

Model and power-up
------------------

Gain-stage offset loop open at power-up
   The 16 pF filter capacitors of the gain stage's offset loop went from the filter nodes to ground, so the filter's common mode fell from the supply to about 0.54 V with an 80 µs time constant, and until it got there the loop's preamplifier sat in triode with the loop open. With the mismatch of seed 1 the loop at s settled within 1 mV in 88 µs at tt. The data now passes a 0.4 MHz filter ahead of the preamplifier, the main filter (4 MΩ, 8 pF) sits across the injection pair's gates with no capacitor to ground, and the loads were resized for loop gain at ss. The loop at s settles in 6.3 µs at tt and 18 µs at ss, with a closed-loop corner of 63 kHz at tt, 16 to 20 kHz at ss and 100 to 126 kHz at ff.

Power-up past 25 µs on another die
   The delay line's new devices moved the order in which the mismatch of seed 1 is drawn, so the power-up bench's die changed, and on it the gain stage's offset loop, whose corner is near 16 to 20 kHz at ss, took 29.45 µs at ss to come within 1 mV (27.1 µs at s), against 25 µs (whole run of 2026-12-22, schematic). The loop filter's resistors are 3 MΩ in place of 4 MΩ, which raises the corner by a third at every corner, and the same die settles in 21.9 µs at ss and 8.2 µs at ff (powerup bench, schematic).

Power-up past 25 µs with the passives low
   On an ss die at 110 °C and 0.665 V with the passives at 0.85 the gain stage's loop filter came within 1 mV in 25.153 µs (19.852 µs at s), against 17.46 µs at ss with the passives at 1.15 (powerup bench, ``make crossed-blocks`` of commit e06feb0 and ``signoff sim`` at ss, schematic). The filter's RC is 28% smaller on that die, but the loop gain fell from 8.4 to 3.2. The preamplifier and the second stage ran on bare 2-fin tails from vbn, whose current does not follow the resistors, so each stage's gain followed its load resistor, as the gains of y's load and of the gain stage do. The loop gain moved about as R^3.2 against the RC's R², and the closed-loop corner fell to 17.4 kHz. Both sense tails now have 8 fins over 5.6 kΩ on vbn. The resistor's drop is the step in gate voltage from vbn's 10 µA a fin, which grows with heat, so the tail current rises on a hot die with low resistors: 17.1 µA at tt, 22.7 µA on that die and 13.6 µA on an ff die at −10 °C with the passives at 1.15. The two sense stages now lose 21% of their gain from the passives at 1.15 to 0.85 at ss, against 41% before, and the resistor also cuts the share of the tails' own mismatch.

   .. list-table::
      :header-rows: 1

      * - Die and conditions
        - Loop gain
        - Corner seen by the data (kHz)
        - Power-up (µs)
      * - tt, 25 °C, 0.70 V, passives 1.00
        - 15.7 → 16.2
        - 48.5 → 49.8
        - 11.266 → 11.266
      * - ss, 110 °C, 0.665 V, passives 1.15
        - 8.4 → 9.4
        - 21.7 → 23.9
        - 17.462 → 17.228
      * - ff, −10 °C, 0.735 V, passives 0.85
        - 15.7 → 16.2
        - 67.0 → 68.8
        - 9.043 → 9.043
      * - ss, 110 °C, 0.665 V, passives 0.85
        - 3.2 → 4.7
        - 17.4 → 24.3
        - 25.153 → 18.580
      * - ff, −10 °C, 0.735 V, passives 1.15
        - 45.9 → 34.2
        - 85.6 → 68.7
        - not run
      * - tt, 25 °C, 0.70 V, passives 1.15
        - 25.4 → 22.7
        - 54.4 → 49.6
        - not run
      * - tt, 25 °C, 0.70 V, passives 0.85
        - 8.9 → 10.8
        - 41.5 → 49.1
        - not run
      * - ff, 110 °C, 0.665 V, passives 0.85
        - 3.9 → 4.9
        - 20.8 → 24.9
        - not run
      * - ff, 110 °C, 0.665 V, passives 1.15
        - 10.3 → 9.5
        - 25.6 → 24.1
        - not run
      * - ss, −10 °C, 0.665 V, passives 1.15
        - 32.7 → 31.5
        - 66.3 → 64.3
        - not run

   No bench measures this loop's corner, so it was taken as the 3 dB point of s for a differential current into y, in an AC run of the powerup bench's deck with the bias on and the mismatch of seed 1, outside the benches (schematic, 2026-12-23). The loop gain is the ratio of s at 10 MHz to s at 100 Hz, less one. The power-up figures come from the powerup bench with ``signoff sim`` on the schematic (2026-12-23), the earlier ones at tt, ss and ff on commit e06feb0. The highest corner fell from 85.6 to 68.8 kHz, the locked corners rose by 2.6% at tt and ff and 10.2% at ss, and the lowest corners rose most. At tt and ff the delay sections' offset filters settle last, and at ss section 3's filter (17.228 µs) now settles after the data path (15.732 µs). With the filter capacitor doubled on a copy the power-up reads 32.556 µs at ss, a miss, and 11.266 µs at tt, where the data path takes 9.36 µs and the sections still settle last. The aux gates sit near 0.50 V at ss with the passives at 1.15, which leaves the aux tail 11 mV above its saturation voltage.

Offset-loop preamplifier noise at the slicer
   The same loop's preamplifier (192 fins, 20 kΩ loads) sat after its filter, so its own noise reached y unfiltered up to about 660 MHz and made 5.8 mV of the 7.3 mV rms at s at tt. With the filter moved after the preamplifier the gain stage's part is 1.6 mV and the total at the reset taps 3.7 mV.

Delay sections' gain servos at a rail under mismatch
   Each section's replica gain servo compared a 22 mV step through an error amplifier with 4-fin inputs, whose offset is comparable to the step. With the mismatch of ffe seed 1, vctl1 sat at 0.04 V and section 1's stages at a gain of 0.62 each, and across seeds 1 to 10 most seeds had a section at a rail (x3 reached −308 mV at seed 2). The section offset loops, whose amplifiers' mirror outputs went into triode, were left with loop gains of 0.17 to 9 and settled in 7 to 45 µs. The step is now 54 mV, the error amplifier's inputs 32 fins, the offset amplifier's mirror is replaced by 60 kΩ loads and the offset filter resistors are 500 kΩ, so the power-up settles in 11.9 µs at tt and 19.8 µs at ss (seed 1) and 14.4 µs at tt (seed 2), and the delay bench's rows still hold at tt and ss. The servo is still far from holding the section gain under mismatch: with a 54 mV step and about 10 mV of combined offset the error is roughly 35% a stage, the section gains over seeds 1 to 5 at tt span 0.065 to 19, and section 2's control sits at the rail with seed 1. Holding ±5% at 3 sigma needs about 0.1 mV of servo offset, which calls for an offset-cancelled error amplifier and replica, a replica of a whole section, or an open-loop control. The delay bench ran without mismatch, so its rows did not see it. The servo was removed and each section's gain is set by a code (Delay line, Gain code in place of the replica servo).

Power-up against the lock time
   Before the two fixes above, the data path's loops settled within 1 mV of their operating points 88 µs after the bias current's step at tt, which added to the worst lock time from reset release would have missed the 40 µs of the lock-time row. After them the power-up settles in 11.9 µs at tt, 19.8 µs at ss and 9.8 µs at ff (seed 1), and model.lock_us carries the sum.

Per-device noise totals
   ngspice 45 with OSDI devices writes per-device noise totals that are wrong (5.5 kV for one device of the gain pair), while the noise sources under each device are right. The noise budget sums the sources.

Long power-up transients
   A 150 µs transient of the front end lost its step around 30 ns at a 1 ns limit while the combiner load swung over during turn-on, and breakpoints every 50 ps or a pacing source failed at some tap codes. The run is split into a turn-on to 400 ns at a 50 ps limit and the rest from that state at 20 ns. The modulus comparators and their DAC on s made the early runs fail and are left out of the power-up deck, which loads s with their gates alone.

Timing margin closed at ff by the taps' dither
   At ff the bathtub at 1e-12 closes in the −100 and +100 ppm cases (0.323 UI at 0 ppm), because the rate is averaged over every set of tap codes that the logic held after lock in proportion to its words, and at ff the sign-sign dither spreads over about eight sets, and in a model run at ff with the earlier delay servo some of those sets summed 85 mV of ISI against a main cursor of 118 mV at s. It is not mended.

Timing margin closed at the cold and high-passive dies by the taps' dither
   In the model bench on each die's codes (crossed.py --bench model of commit 20aa758, 2026-12-23, schematic), the tt die at −10 °C and the tt die with the passives at 1.15 locked in every ppm case with no PRBS31 error after lock, yet read a timing margin of 0 UI, and the ss die at −10 °C read 0 UI in every ppm case. The bathtub was recomputed outside the bench from each run's stored blocks, traces and printed budget, with model/stat.py unchanged and one term taken out at a time. The offset (17.7 to 18.2 mV) and the jitter (403 to 479 fs) are close to those of the sign-off run of commit dad5bc4 at tt (18.28 mV, 434 fs, 0.2847 UI), whose tap sets were not recomputed here. Without the jitter every margin stays at 0 UI. Without the offset the two tt dies read 0.20 to 0.30 UI and the ss die still 0 UI, but the offset is the one every corner carries. What closes the bathtub is the sign-sign dither. After lock the logic held 12 to 17 sets of tap codes a case, and the rate is averaged over the sets in proportion to their words, so a set held for a few words whose own eye is closed sets the rate. With each case's most-held set alone on every word, the margins are 0.35 to 0.39 UI, 0.21 to 0.23 UI and 0.14 to 0.23 UI.

   .. list-table::
      :header-rows: 1

      * - Die
        - Set that sets the rate (share of the locked words)
        - Its own eye at s (mVppd)
        - Other sets' eyes (mVppd)
        - Noise at s (mV rms)
      * - tt, −10 °C
        - +7 −4 +3 −3 (0.6 to 2.2%)
        - 10.7 to 15.2
        - 54 and above
        - 5.04
      * - tt, passives at 1.15
        - +8 −6 +6 −4 (0.7 to 5.2%)
        - 10.4 to 16.4
        - 25.9 and above
        - 8.03
      * - ss, −10 °C
        - +7 −6 +5 −4 and +7 −4 +6 −2 (0.1 to 0.6%)
        - 0
        - three or four more at 0, each held for up to 3.0% of the words
        - 6.24

   The eye of such a set is closed by the codes and not by the sampling positions. At tt and −10 °C the most-held set at the same words' positions gives 99 to 117 mV, and the set +7 −4 +3 −3 at every word's positions still gives 11 to 15 mV, against 64 to 67 mV for +7 −4 +4 −3. On the tt die with the passives at 1.15 the noise also counts, 6.6 mV of it from the delay line: with the 3.60 mV of the tt die with the passives at 0.85 in its place, every set included, the margins are 0.21 to 0.26 UI. On the ss die at −10 °C three comparator-offset dies also locked with 6 to 10 PRBS31 errors after lock, so the bench printed no margin there. This is the same mechanism as at ff above. It is not mended, because the margin must hold for every set that the dither visits.

No lock on a tt die at 110 °C
   The lane bench at tt with the temperature at 110 °C stopped before its transient, because the logic on the model ended with a CMA time-out at 0 ppm, its taps at (14, −8, 12, −12), 46 code units in all (lane bench at tt, temp=110, wire_c=1.5e-16, schematic, 2026-12-22). The load before the booster was moved gave the same codes and the same time-out, since the model takes each tap's pulse alone, at 15 units or fewer, where both loads are the same. Not mended, and the lane at that die has not been run on transistors since.

Crossings that the path from x0 to s does not reach
   With the line's constant-gm core the delay sections hold their gain at every crossing, but the model bench on each die's codes trained at only two of ten crossings (``make crossed`` of commit 9095f17, schematic, 2026-12-22). The ss die with the passives at 0.85 and the ff die at 110 °C and 0.665 V failed every ppm case with tap 0 at its rail, because the combiner's tail references (a resistor into a diode) raise the current as the resistors fall while the load's PMOS sources grow in conductance faster than the pairs in transconductance, so the gain from x0 to s is lowest there. On the tt die at 110 °C tap 0 settled at 14, the code-sum limit held moves and the lock took 49.99 µs. The ff die with the passives at 1.15 locked at 0 and +100 ppm with 3 and 12 PRBS31 errors after lock, past the inner-eye check. Not mended: the combiner's gain must follow a resistor over the ranges, as the line's now does.

Logic bench harness
-------------------

Model bench stopped before its first run
   The lane bench's report of wrong comparator samples named its loop variable margin, which made margin a local name in the whole of main, so the model bench stopped with an unbound local at its first use of the margin module, before any simulation (crossed.py --bench model ff_passives_115 on commit a3f76eb, 2026-12-24). The loop variable is now level, and a test fails when main binds the name of a module that the bench imports.

Case time outside the model and the logic
   A case of the logic bench spent several seconds starting and most of each word in cocotb. cocotb hands every module it imports to pytest's assertion rewriting unless COCOTB_REWRITE_ASSERTION_FILES is empty, and that compiled scipy and numpy afresh from source in every case. The clock was a Python coroutine, and each word took four falling-edge callbacks, about 30 scheduled writes and 17 reads. The rewriting is now off, and a small SystemVerilog harness around lane_logic (benches/logic_feed.sv) makes the clock, serialises a word that is written once, and gathers every output the bench reads into one vector.

First word ending at once
   The new harness's first word waited for the word strobe from the callback of the falling edge that raises it. The strobe rose later in the same time step, so the first word ended at once and every later word ran one word early against the old harness, which moved the lock word, the phase accumulator and the status by a word. The last reset cycle now ends on the strobe itself, and the nine cases of the logic bench and a case with 0.3 UIpp of sinusoidal jitter give the same results and traces as with the old harness, bit for bit.

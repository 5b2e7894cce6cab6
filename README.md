# laurel-blind

laurel-blind is a 16 Gb/s NRZ receive lane for the host-facing electrical side of an optical module's retimer, designed on the ASAP7 predictive FinFET kit at 0.7 V ± 5% over a −10 to 110 °C junction range. A four-tap continuous-time feed-forward equaliser adapts its taps blindly by sign-sign constant modulus, so the host sends no training pattern. A bang-bang CDR steers a phase interpolator on half-rate 8 GHz quadrature clocks, and a latch deserialiser delivers 8 data and 8 edge bits at 2 GHz for logic that widens them to 32-bit words at 500 MHz. It is a pre-layout design: every figure below comes from schematic netlists with estimated wire loads and junction areas, or from the behavioural model, never from an extracted layout.

```
padp/padn -> rx_term -> inbuf -+------------------------------- x0 --+
                               +-> dly -> x1 -> dly -> x2 -> dly -> x3 -+-> combiner -> y -> gain -> s -+-> data slicers (dck_p, dck_n) -+-> deser -> d[7:0]
                                                                                                      +-> edge slicers (eck_p, eck_n) -+-> deser -> e[7:0], clk2g
cki/ckq 8 GHz -> ckbuf -> pi (data) -> cml2cmos -> ckgate -> dck_p/dck_n
                       -> pi (edge, data code + 16) -> cml2cmos -> ckgate -> eck_p/eck_n
x0..x3 -> cmp_iso -> cmp_sign, s -> cmp_mod against +R and -R from mod_dac, strobed from dck_p once in 16 UI -> cma_* at clk2g
```

## Results

Figures come from the transistor schematics with estimated wire loads and junction areas, unless the last column says model. Each was printed in one whole run of `.ci/run` on a clean clone of commit e6dfc4c on 2026-12-24, by the bench named in the table. The comparator-offset dies at ss run in the model bench, and their timing margins are part of the ss figure. The lane's tap codes are those the logic ended on when it ran in Icarus as the controller of the model at 0 ppm at the same corner, and its interpolator code is the one of the two either side of the CDR's mean applied code over the last 2048 words whose noiseless model edge votes balance better. A PRBS7 run of 256 bits shows that the eye is open. It says nothing about an error rate of 1e-12.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| PRBS7 bit errors / bits compared | 0 / 254 or more | 0 / 256 | 0 / 256 | 0 / 256 | lane |
| eye height at the combiner output (mVppd) | 60 or more at ss | 106.1 | 125.1 | 103.8 | lane |
| eye width at the combiner output (UI) | 0.40 or more at ss | 0.820 | 0.823 | 0.866 | lane |
| model eye height against the transistors (%) | 20 or less | 2.87 | 0.30 | 5.27 | lane, model and transistors |
| receiver energy (pJ/bit) | 1.8 or less at tt | 0.926 | 0.852 | 1.090 | lane |
| comparator decisions wrong | 0 | 0 | 0 | 0 | lane |
| edge vote balance on the lane's interpolator code (%) | −10 to +10 | −48.4 | −7.8 | −6.3 | lane |
| lane's median edge phase error less the model's (ps) | −1.95 to +1.95 | −1.15 | −0.31 | −0.47 | lane, model and transistors |
| lock time from the bias step, worst of −100, 0 and +100 ppm (µs) | 40 or less | 23.6 | 27.0 | 20.9 | model, with the RTL in Icarus and the power-up on transistors |
| power-up, bias step to every data-path loop within 1 mV (µs) | 25 or less | 11.3 | 17.2 | 9.0 | powerup |
| tap 0's code at the end of the 0 ppm case | 12 or less | 9 | 13 | 9 | model |
| logic bench cases failed / run | 0 / 6 or more | 0 / 26 | | | logic, RTL on the model at tt |
| least combiner eye of the comparator-offset dies (mVppd) | 60 or more at ss | 75.6 | 102.4 | | logic at tt, model at ss |
| output bits unknown after reset | 0 | 0 | | | logic, Icarus |
| boost at 8 GHz, strongest code (dB) | 12 or more | 14.71 | 15.12 | 13.78 | ffe |
| boost at 8 GHz, flattest code (dB) | 0 or less | −0.47 | −0.36 | −0.54 | ffe |
| hysteresis of y over a DC sweep up and down, negative-capacitance pair (mV) | 1 or less at ff | | | 0.020 | comb_stability |
| delay sections, shortest to longest (ps) | 56.25 to 68.75 | 61.0 to 66.0 | 59.2 to 64.6 | 59.4 to 64.3 | delay |
| delay section gains at the committed codes | 0.95 to 1.05 | 0.962 to 1.007 | 0.985 to 1.001 | 0.965 to 0.992 | delay |
| section gains over mismatch seeds 1 to 10 | 0.90 to 1.10 | 0.966 to 1.040 | 0.976 to 1.030 | 0.949 to 1.036 | delay_mismatch |
| offset at x1 to x3 after the offset loops, 3 sigma over seeds 1 to 10 (mV) | 10 or less | 6.3 | 6.8 | 6.6 | delay_mismatch |
| section gains over temperature and supply on the die's codes, and on the other passive dies at theirs | 0.90 to 1.10 | 0.928 to 1.026 | 0.997 to 1.063 | 0.8996 to 1.009 | delay_mismatch |
| section delays over the same conditions (ps) | 56.25 to 68.75 | 61.3 to 66.0 | 62.8 to 64.2 | 63.0 to 64.4 | delay_mismatch |
| section gains over seeds 1 to 10 with the bias mismatched, each on its own found codes | 0.95 to 1.05 | 0.989 to 1.013 | 0.990 to 1.010 | 0.985 to 1.014 | delay_mismatch |
| sections' lowest 1 dB compression input over x0's PRBS7 peak | 1.5 or more at ss | | 1.82 | | delay_path |
| x3 against four times x3 at a quarter of the transmitter swing, worst bit (%) | 5 or less at ss | | 8.88 | | delay_path |
| fall of y's common mode at the code-sum limit (mV) | 60 or less | 44.5 | 40.4 | 46.9 | ffe |
| tap 0's gain at the code-sum limit over its gain alone | 0.90 to 1.10 | 0.969 | 0.878 | 1.033 | ffe |
| model's sum of single-tap pulses against the combiner at the found codes (%) | 20 or less | 11.5 | 18.3 | 9.9 | model and transistors |
| data slicer, 20 mV resolved, worst of 30 seeds (ps) | 50 or less at ss | | 39.0 | | slicer |
| modulus comparator offset, 3 sigma over 30 seeds (mV) | 22.5 or less | 19.47 | 19.33 | 19.61 | cmp |
| tap-sign offset at the tap, 3 sigma over 30 seeds (mV) | 20 or less | 12.99 | 14.33 | 12.80 | cmp |
| comparator strobe against dck_p (ps) | 3 or less | 1.63 | 2.26 | 1.42 | cmp |
| interpolator INL (ps) | 4 or less, stretch | 1.72 | 2.73 | 2.41 | pi |
| channel loss at 8 GHz, pads excluded (dB) | 14.0 to 14.3 | 14.15 | | | channel |
| timing margin at an estimated 1e-12, worst ppm case or offset die (UI) | 0.15 or more | 0.276 | 0.198 | 0.348 | model, RTL positions and dither |
| random clock jitter the margin assumes (fs rms) | 300 or more | 434 | 728 | 370 | model, bench clocks and clock path |
| sinusoidal jitter tolerated at 10 MHz (UIpp) | 0.3 or more, stretch | 0.20 | 0.30 | 0.30 | model |

Rows that are not met, and parts that are not built, are listed in `signoff/pending`.

The delay sections are trimmed by a 3-bit code that switches load capacitors, where the specification asks for a load-current code. The load-current trim of the first cut fed a cross-coupled pair in each stage's load, which latched at ff with the passives 15% high, and with them 15% low no code reached 56.25 ps. The capacitor trim keeps the 3 bits, the per-corner setting and the 62.5 ps ±10% range.

## Commands

| Command | What it does |
|---|---|
| `make lane` | runs the lane at the typical corner with the nominal wire load alone: block measurements, the logic in Icarus adapting the taps and locking the CDR on the model at 0 ppm, then PRBS7 through the transmitter, channel and pads into the transistor lane on the codes the logic found |
| `make test` | synthesis of the logic (`make rtl`), then the project's tests (pytest) beside `signoff run signoff/lane.toml` whole, with the tests' output after the verdict |
| `make crossed`, `make crossed-blocks`, `make trims`, `make gains`, `make strobe`, `make mismatch`, `make div2-pulse` | longer sweeps outside CI: the delay and equaliser benches at the crossed corners, the model bench at ten crossings of the ranges on each die's codes and the lane bench at a tt die at 110 °C and at the crossing with the largest code sum (summary in build/signoff/crossed.md); the slicer, cmp, pi, frontend, dly_bias and powerup benches at eight crossings (build/signoff/crossed_blocks.md); the delay bench at every trim code and every gain code of the delay line on each die of the trim table (`DIES=` picks some); the model's adaptation with the comparators late by 0 to 80 ps; the lane bench at tt on the dies of mismatch seeds 1 and 2, every transistor of the lane with its own threshold offset and the die's comparator offsets in the model; and the first divider with narrowing clock pulses at ss, which sets the bar of row pi_boundary_pulse |
| `make booster-mismatch`, `make powerup-seeds` | mismatch runs outside CI: the combiner at the code-sum limit over seeds 1 to 10 at tt and ss (bench comb_booster_mismatch, y's common mode and tap 0's gain), and the powerup bench at ss on seeds 2 to 10 (`POWERUP_SEEDS=` picks some; seed 1 is the bench's own) |

`.ci/run` installs the Python packages of requirements.txt into a virtual environment, netlists the schematics and calls `make test`. It prints its wall time and the CPU time of every process it waited for at its end, and every bench writes its own wall and CPU time as the last line of its log, which `python3 tools/ci_times.py` gathers from build/signoff/lane. The machine needs ngspice 45 with OSDI, xschem, GNU make, Icarus Verilog 13 (iverilog, vvp), Yosys with read_slang, the ASAP7 kit under `$PDK_ROOT/asap7`, and `signoff`, the sign-off command installed on the machine. Only a `signoff run` whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the list of open items in `signoff/pending`, which CI prints.

cocotb, installed from PyPI, runs the logic in Icarus as the controller of the model. scikit-rf is not used: the channel is the project's own RLGC ladder, checked against an FFT of its S21 computed with numpy.

## CI time

The table gives every bench run of the `.ci/run` on a clean clone of commit e6dfc4c (this machine, 8 cores, empty HOME, 2026-12-24), the specification phase and each fault's rerun, as each bench wrote it to its log. The whole `.ci/run` took 2323 s on the wall and 263 CPU minutes, with the specification phase at 1721 s and the faults phase at 568 s. The specification phase is bound by CPU: its benches took about 215 CPU minutes on eight cores, the lane bench at ff being the longest single run (1238 s). The project's tests run beside it and took 175 s. A machine with fewer cores takes longer in proportion. signoff runs eight bench corners side by side. Every ngspice run outside the lane bench is niced, so the four lane transients keep a core each while the other benches share the rest. The lane at ff starts its transient at a 3 ps step limit. `python3 tools/ci_times.py build/signoff/lane` gathers the table, and `python3 tools/ci_times.py --decks build/signoff/lane` sums the CPU of the ngspice runs by run folder.

The lane, model and logic benches need the same block measurements at a corner (pulses at y and s, tap weights, the interpolator's phases in the lane's load, the comparators' lags). The first bench of a run to need them at a corner and wire load measures them and keeps them under build/blocks, keyed by a digest of the corner's settings (with the die's seed under `make mismatch`), the netlists and levels with everything they include, the measuring Python and tools, the kit files, the ngspice binary and the Python and numpy versions. A bench that needs the same key waits on its lock and loads them, and a store that is missing, garbled or written under another key is measured again. Four measurements serve the nine runs that need them, and one measurement costs about 230 to 280 CPU seconds at tt.

| Run | Bench | Wall (s) | CPU (s) |
|---|---|---|---|
| faults/offset_filter_doubled/run/spec/powerup/ff | powerup | 40 | 38 |
| faults/offset_filter_doubled/run/spec/powerup/ss | powerup | 183 | 58 |
| faults/offset_filter_doubled/run/spec/powerup/tt | powerup | 198 | 66 |
| faults/offset_filter_multiplied/run/spec/model/ff | model | 275 | 716 |
| faults/offset_filter_multiplied/run/spec/model/ss | model | 403 | 848 |
| faults/offset_filter_multiplied/run/spec/model/tt | model | 288 | 678 |
| faults/slicer_pair_halved/run/spec/slicer/ss | slicer | 201 | 74 |
| faults/swapped_votes/run/spec/logic/tt | logic | 57 | 215 |
| spec/channel/tt | channel | 0 | 0 |
| spec/cmp/ff | cmp | 835 | 933 |
| spec/cmp/ss | cmp | 768 | 858 |
| spec/cmp/tt | cmp | 673 | 781 |
| spec/cmp_chains/ss_temp_-10 | cmp_chains | 150 | 150 |
| spec/cmp_offsets/ff_temp_110_vdd_0.665 | cmp_offsets | 83 | 83 |
| spec/comb_stability/ff | comb_stability | 27 | 27 |
| spec/delay/ff | delay | 354 | 222 |
| spec/delay/ss | delay | 340 | 175 |
| spec/delay/tt | delay | 481 | 267 |
| spec/delay_mismatch/ff | delay | 576 | 428 |
| spec/delay_mismatch/ss | delay | 467 | 348 |
| spec/delay_mismatch/tt | delay | 691 | 527 |
| spec/delay_path/ss | delay | 171 | 158 |
| spec/dly_bias/ff | dly_bias | 3 | 3 |
| spec/dly_bias/ss | dly_bias | 4 | 4 |
| spec/dly_bias/tt | dly_bias | 3 | 3 |
| spec/ffe/ff | ffe | 249 | 84 |
| spec/ffe/ss | ffe | 235 | 72 |
| spec/ffe/tt | ffe | 255 | 90 |
| spec/frontend/ff | frontend | 42 | 42 |
| spec/frontend/ss | frontend | 47 | 47 |
| spec/frontend/tt | frontend | 46 | 46 |
| spec/lane/ff | lane | 1238 | 1479 |
| spec/lane/ss | lane | 928 | 1105 |
| spec/lane/ss_wire_c_3e-16 | lane | 856 | 1108 |
| spec/lane/tt | lane | 878 | 1073 |
| spec/logic/ff | logic | 29 | 179 |
| spec/logic/ss | logic | 32 | 207 |
| spec/logic/tt | logic | 60 | 211 |
| spec/model/ff | model | 483 | 381 |
| spec/model/ss | model | 446 | 440 |
| spec/model/ss_wire_c_3e-16 | model | 320 | 295 |
| spec/model/tt | model | 329 | 364 |
| spec/pi/ff | pi | 140 | 97 |
| spec/pi/ss | pi | 108 | 80 |
| spec/pi/ss_temp_-10 | pi | 63 | 62 |
| spec/pi/tt | pi | 82 | 82 |
| spec/pi_boundary/ff | pi_boundary | 105 | 105 |
| spec/pi_boundary/ss | pi_boundary | 90 | 90 |
| spec/powerup/ff | powerup | 86 | 40 |
| spec/powerup/ss | powerup | 92 | 45 |
| spec/powerup/tt | powerup | 112 | 66 |
| spec/slicer/ss | slicer | 81 | 81 |
| all | | 1238 (longest) | 15631 |

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | leaf cells as xschem schematics, one a folder |
| lane/ | hand-written SPICE levels (delay_line, combiner, clocking, deser, comparators, rx_lane), the per-corner trim table, and behavioural stand-ins that no transistor deck includes |
| channel/ | the board channel: parameters, the ladder generator and the generated netlist |
| rtl/ | the logic in SystemVerilog: gearbox, cma, cdr, prbs, regs, seq and the top lane_logic |
| benches/ | the benches of the sign-off configuration, with their measurement code, the cocotb test of the logic and its reset test |
| model/ | the Python model: pulse superposition, the lane as the logic sees it word by word, the statistical eye and bathtub, the first-cut loops kept as references |
| tools/ | the netlisting pass that adds wire loads and junction areas, and the scripts of the longer sweeps |
| signoff/ | the sign-off configuration, the project's copy of the locked limits, and the open items |
| doc/ | datasheet, logic and model references, design review, design failures, crossed corners, plots |
| tests/ | pytest tests, with inputs written here in tests/cases and the planted faults in tests/faults |

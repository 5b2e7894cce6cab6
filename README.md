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

Figures come from the transistor schematics with estimated wire loads and junction areas, unless the last column says model. Each was printed in one whole run of `.ci/run` on a clean clone of commit b57e054 on 2026-12-22, by the bench named in the table. The lane's tap codes are those the logic ended on when it ran in Icarus as the controller of the model at 0 ppm at the same corner, and its interpolator code is the one of the two either side of the CDR's mean applied code over the last 2048 words whose noiseless model edge votes balance better. A PRBS7 run of 256 bits shows that the eye is open. It says nothing about an error rate of 1e-12.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| PRBS7 bit errors / bits compared | 0 / 254 or more | 0 / 256 | 0 / 256 | 0 / 256 | lane |
| eye height at the combiner output (mVppd) | 60 or more at ss | 114.6 | 120.6 | 116.2 | lane |
| eye width at the combiner output (UI) | 0.40 or more at ss | 0.863 | 0.806 | 0.821 | lane |
| model eye height against the transistors (%) | 20 or less | 3.15 | 7.44 | 1.04 | lane, model and transistors |
| receiver energy (pJ/bit) | 1.8 or less at tt | 0.965 | 0.869 | 1.077 | lane |
| comparator decisions wrong / compared | 0 | 0 / 25 | 0 / 24 | 1 / 24 | lane |
| edge vote balance on the lane's interpolator code (%) | −10 to +10 | −71.9 | +26.6 | +23.4 | lane |
| lock time from the bias step, worst of −100, 0 and +100 ppm (µs) | 40 or less | 18.3 | 30.6 | 17.0 | model, with the RTL in Icarus and the power-up on transistors |
| power-up, bias step to every data-path loop within 1 mV (µs) | 25 or less | 11.1 | 21.9 | 8.2 | powerup |
| logic bench cases failed / run | 0 / 6 or more | 0 / 9 | | | logic, RTL on the model at tt |
| output bits unknown after reset | 0 | 0 | | | logic, Icarus |
| boost at 8 GHz, strongest code (dB) | 12 or more | 13.5 | 13.5 | 13.5 | ffe |
| boost at 8 GHz, flattest code (dB) | 0 or less | −0.58 | −0.25 | −1.12 | ffe |
| delay sections, shortest to longest (ps) | 56.25 to 68.75 | 60.6 to 65.4 | 60.6 to 65.8 | 60.2 to 64.8 | delay |
| delay section gains at the committed codes | 0.95 to 1.05 | 0.987 to 1.008 | 0.987 to 1.001 | 0.992 to 1.011 | delay |
| section gains over mismatch seeds 1 to 10 | 0.90 to 1.10 | 0.979 to 1.042 | 0.976 to 1.031 | 0.982 to 1.038 | delay_mismatch |
| offset at x1 to x3 after the offset loops, 3 sigma over seeds 1 to 10 (mV) | 10 or less | 6.4 | 6.3 | 7.1 | delay_mismatch |
| section gains at the committed codes over the temperature, supply and passive ranges | 0.90 to 1.10 | 0.66 to 1.48 | 0.39 to 1.86 | 0.57 to 1.96 | delay_mismatch |
| data slicer, 20 mV resolved, worst of 30 seeds (ps) | 50 or less at ss | | 39.0 | | slicer |
| comparator strobe against dck_p (ps) | 3 or less | 2.31 | 3.23 | 2.00 | cmp |
| interpolator INL (ps) | 4 or less, stretch | 1.72 | 2.73 | 2.41 | pi |
| channel loss at 8 GHz, pads excluded (dB) | 14.0 to 14.3 | 14.15 | | | channel |
| timing margin at an estimated 1e-12, worst ppm case (UI) | 0.15 or more | 0.379 | 0.320 | 0.259 | model, RTL positions and dither |
| random clock jitter the margin assumes (fs rms) | 300 or more | 434 | 728 | 370 | model, bench clocks and clock path |
| sinusoidal jitter tolerated at 10 MHz (UIpp) | 0.3 or more, stretch | 0.30 | 0.20 | 0.30 | model |

Rows that are not met, and parts that are not built, are listed in `signoff/pending`.

The delay sections are trimmed by a 3-bit code that switches load capacitors, where the specification asks for a load-current code. The load-current trim of the first cut fed a cross-coupled pair in each stage's load, which latched at ff with the passives 15% high, and with them 15% low no code reached 56.25 ps. The capacitor trim keeps the 3 bits, the per-corner setting and the 62.5 ps ±10% range.

## Commands

| Command | What it does |
|---|---|
| `make lane` | runs the lane at the typical corner with the nominal wire load alone: block measurements, the logic in Icarus adapting the taps and locking the CDR on the model at 0 ppm, then PRBS7 through the transmitter, channel and pads into the transistor lane on the codes the logic found |
| `make test` | synthesis of the logic (`make rtl`), the project's tests (pytest), then `signoff run signoff/lane.toml` whole |
| `make crossed`, `make trims`, `make gains`, `make strobe`, `make mismatch` | longer sweeps outside CI: the delay and equaliser benches at the crossed corners, the delay bench at every trim code of the locked corners (CI runs the committed codes and both ends), every gain code of the delay line at the locked corners, and the model's adaptation with the comparators late by 0 to 80 ps, and the lane bench at tt on the dies of mismatch seeds 1 and 2, every transistor of the lane with its own threshold offset and the die's comparator offsets in the model |

`.ci/run` installs the Python packages of requirements.txt into a virtual environment, netlists the schematics and calls `make test`. It prints its wall time and the CPU time of every process it waited for at its end, and every bench writes its own wall and CPU time as the last line of its log, which `python3 tools/ci_times.py` gathers from build/signoff/lane. The machine needs ngspice 45 with OSDI, xschem, GNU make, Icarus Verilog 13 (iverilog, vvp), Yosys with read_slang, the ASAP7 kit under `$PDK_ROOT/asap7`, and `signoff`, the sign-off command installed on the machine. Only a `signoff run` whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the list of open items in `signoff/pending`, which CI prints.

cocotb, installed from PyPI, runs the logic in Icarus as the controller of the model. scikit-rf is not used: the channel is the project's own RLGC ladder, checked against an FFT of its S21 computed with numpy.

## CI time

The table gives every bench run of the `.ci/run` on a clean clone of commit b57e054 (this machine, 8 cores, empty HOME, 2026-12-22), the specification phase and each fault's rerun, as each bench wrote it to its log and `python3 tools/ci_times.py build/signoff/lane` gathered it. The whole `.ci/run` took 2545 s on the wall, past the 40 minutes it must stay within, and 288 CPU minutes. A second whole run on a clean clone of commit 0500f81, whose changes after b57e054 are documents and the reasons of the pending list, printed the same 52 figures and took 2325 s and 265 CPU minutes (specification phase 1963 s, faults 210 s). The virtual environment, netlists, synthesis and the 992 pytest tests took about 2.5 minutes, the specification phase 2205 s and the faults phase 197 s. The machine ran slower that day than in the runs of 2026-12-21: the slicer bench, whose cells and deck did not change, took 144 CPU s against 102 s, and run alone on the idle machine 142 s, so the same work costs about 40% more CPU there, and the run of 2026-12-21 (commit 5255509) took 2060 s. signoff runs eight bench corners side by side. Every ngspice run outside the lane bench is niced, so the four lane transients keep a core each while the other benches share the rest. The lane at ff starts its transient at a 3 ps step limit, where every earlier whole run lost its 4 ps step about 3.07 ns in. `python3 tools/ci_times.py --decks build/signoff/lane` sums the CPU of the ngspice runs by run folder. The largest were the lane transients (3575 s over four runs), the interpolator sweeps (1690 s over 13), the comparator trip searches (1595 s over 74) and the pulse transients (1468 s over 40). A sweep of one period a code in place of two halves the interpolator sweeps but moved the phases by up to 1.1 ps and the INL from 1.72 to 2.81 ps at tt, so it was not taken.

| Run | Bench | Wall (s) | CPU (s) |
|---|---|---|---|
| faults/offset_filter_doubled/run/spec/powerup/ff | powerup | 102 | 102 |
| faults/offset_filter_doubled/run/spec/powerup/ss | powerup | 82 | 82 |
| faults/offset_filter_doubled/run/spec/powerup/tt | powerup | 62 | 63 |
| faults/swapped_votes/run/spec/logic/tt | logic | 194 | 713 |
| spec/channel/tt | channel | 0 | 0 |
| spec/cmp/ff | cmp | 647 | 710 |
| spec/cmp/ss | cmp | 656 | 708 |
| spec/cmp/tt | cmp | 842 | 668 |
| spec/delay/ff | delay | 407 | 290 |
| spec/delay/ss | delay | 443 | 273 |
| spec/delay/tt | delay | 525 | 311 |
| spec/delay_mismatch/ff | delay | 246 | 223 |
| spec/delay_mismatch/ss | delay | 167 | 141 |
| spec/delay_mismatch/tt | delay | 237 | 181 |
| spec/ffe/ff | ffe | 251 | 82 |
| spec/ffe/ss | ffe | 225 | 56 |
| spec/ffe/tt | ffe | 245 | 76 |
| spec/frontend/ff | frontend | 106 | 106 |
| spec/frontend/ss | frontend | 93 | 93 |
| spec/frontend/tt | frontend | 124 | 110 |
| spec/lane/ff | lane | 1540 | 1754 |
| spec/lane/ss | lane | 1071 | 1303 |
| spec/lane/ss_wire_c_3e-16 | lane | 1065 | 1400 |
| spec/lane/tt | lane | 1167 | 1355 |
| spec/logic/tt | logic | 583 | 767 |
| spec/model/ff | model | 1136 | 1225 |
| spec/model/ss | model | 1195 | 1210 |
| spec/model/ss_wire_c_3e-16 | model | 1140 | 1208 |
| spec/model/tt | model | 1113 | 1073 |
| spec/pi/ff | pi | 336 | 138 |
| spec/pi/ss | pi | 297 | 137 |
| spec/pi/tt | pi | 141 | 140 |
| spec/powerup/ff | powerup | 126 | 127 |
| spec/powerup/ss | powerup | 71 | 72 |
| spec/powerup/tt | powerup | 71 | 71 |
| spec/slicer/ss | slicer | 145 | 144 |
| all | | 1540 (longest) | 17112 |

The block measurements that the lane, model and logic benches take from a corner (the pulses at y and s, the tap weights, the interpolator's clock chain in the lane's load, the slicer aperture and the comparator lags) are now made once for each corner and wire load and kept in build/blocks. The key of a store is a digest of the corner's SIGNOFF settings, of the header and netlist that signoff hands the bench with the model files they include (whole-line comments aside, because signoff names the bench and the run in them), of the lane levels, the trim table and the channel, of the kit files and the ngspice binary that the runs use, and of every bench and model source. A changed file or setting is therefore measured afresh. The first bench to need a key measures its blocks while holding the key's lock and stores them, and the other benches block on the lock and then load them. A store that does not read back whole is measured again, and a measurement that fails stores nothing. The shared measurement runs its ngspice un-niced in any bench, because a lane bench may be waiting for it. A whole run makes four measurements (tt, ss, ff, and ss at the doubled wire load) where it made nine.

One measurement at tt cost 257 CPU s and 147 s on the wall in the lane bench (`signoff sim signoff/lane.toml lane --corner tt --at wire_c=1.5e-16`, store emptied, 2026-12-22, with other work on the machine), and 279 CPU s and 353 s in the model bench while the model bench ran beside it at the doubled wire load and the load average stood between 23 and 33. The five measurements saved come to about 1300 to 1400 CPU s per whole run, 8% of the 17112 s in the table. The lane bench at tt run after the model bench loaded the store and printed the same 38 figures as a run that measured its own blocks, a second model bench at tt loaded it and printed the same 63 figures as the first, and the logic bench at tt loaded it and took 35 s on the wall and 83 CPU s. No whole run has been made with the store, so the wall time of `.ci/run` with it is not known. build/blocks keeps a folder of about 9 MB for every key, and `make clean` removes them.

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

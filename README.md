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

Figures come from the transistor schematics with estimated wire loads and junction areas, unless the last column says model. Each was printed in one whole run of `.ci/run` on a clean clone of commit b301adb on 2026-12-21, by the bench named in the table. The lane's tap codes are those the logic ended on when it ran in Icarus as the controller of the model at 0 ppm at the same corner, and its interpolator code is the one of the two either side of the CDR's mean applied code over the last 2048 words whose noiseless model edge votes balance better. A PRBS7 run of 256 bits shows that the eye is open. It says nothing about an error rate of 1e-12.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| PRBS7 bit errors / bits compared | 0 / 254 or more | 0 / 256 | 0 / 256 | 0 / 256 | lane |
| eye height at the combiner output (mVppd) | 60 or more at ss | 103.3 | 121.4 | 116.0 | lane |
| eye width at the combiner output (UI) | 0.40 or more at ss | 0.828 | 0.813 | 0.822 | lane |
| model eye height against the transistors (%) | 20 or less | 7.91 | 9.20 | 0.66 | lane, model and transistors |
| receiver energy (pJ/bit) | 1.8 or less at tt | 0.986 | 0.877 | 1.100 | lane |
| comparator decisions wrong / compared | 0 | 0 / 25 | 0 / 24 | 0 / 24 | lane |
| edge vote balance on the lane's interpolator code (%) | −10 to +10 | −37.5 | +40.6 | +32.8 | lane |
| lock time from the bias step, worst of −100, 0 and +100 ppm (µs) | 40 or less | 23.2 | 29.1 | 18.5 | model, with the RTL in Icarus and the power-up on transistors |
| power-up, bias step to every data-path loop within 1 mV (µs) | 25 or less | 11.9 | 19.8 | 9.8 | powerup |
| logic bench cases failed / run | 0 / 6 or more | 0 / 9 | | | logic, RTL on the model at tt |
| output bits unknown after reset | 0 | 0 | | | logic, Icarus |
| boost at 8 GHz, strongest code (dB) | 12 or more | 14.0 | 15.0 | 13.7 | ffe |
| boost at 8 GHz, flattest code (dB) | 0 or less | −0.58 | −0.25 | −1.12 | ffe |
| delay sections, shortest to longest (ps) | 56.25 to 68.75 | 59.7 to 64.4 | 59.5 to 64.9 | 59.8 to 64.1 | delay |
| data slicer, 20 mV resolved, worst of 30 seeds (ps) | 50 or less at ss | | 39.0 | | slicer |
| interpolator INL (ps) | 4 or less, stretch | 1.72 | 2.74 | 2.39 | pi |
| channel loss at 8 GHz, pads excluded (dB) | 14.0 to 14.3 | 14.15 | | | channel |
| timing margin at an estimated 1e-12, worst ppm case (UI) | 0.15 or more | 0.304 | 0.347 | 0.220 | model, RTL positions and dither |
| random clock jitter the margin assumes (fs rms) | 300 or more | 434 | 728 | 370 | model, bench clocks and clock path |
| sinusoidal jitter tolerated at 10 MHz (UIpp) | 0.3 or more, stretch | 0.20 | 0.30 | 0.20 | model |

Rows that are not met, and parts that are not built, are listed in `signoff/pending`.

## Commands

| Command | What it does |
|---|---|
| `make lane` | runs the lane at the typical corner with the nominal wire load alone: block measurements, the logic in Icarus adapting the taps and locking the CDR on the model at 0 ppm, then PRBS7 through the transmitter, channel and pads into the transistor lane on the codes the logic found |
| `make test` | synthesis of the logic (`make rtl`), the project's tests (pytest), then `signoff run signoff/lane.toml` whole |
| `make crossed`, `make trims`, `make strobe` | longer sweeps outside CI: the delay and equaliser benches at the crossed corners, the delay bench at every trim code of the locked corners (CI runs the committed codes and both ends), and the model's adaptation with the comparators late by 0 to 80 ps |

`.ci/run` installs the Python packages of requirements.txt into a virtual environment, netlists the schematics and calls `make test`. It prints its wall time and the CPU time of every process it waited for at its end, and every bench writes its own wall and CPU time as the last line of its log, which `python3 tools/ci_times.py` gathers from build/signoff/lane. The machine needs ngspice 45 with OSDI, xschem, GNU make, Icarus Verilog 13 (iverilog, vvp), Yosys with read_slang, the ASAP7 kit under `$PDK_ROOT/asap7`, and `signoff`, the sign-off command installed on the machine. Only a `signoff run` whose last line reads `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands on the list of open items in `signoff/pending`, which CI prints.

cocotb, installed from PyPI, runs the logic in Icarus as the controller of the model. scikit-rf is not used: the channel is the project's own RLGC ladder, checked against an FFT of its S21 computed with numpy.

## CI time

The table gives each bench run of the specification phase of the `.ci/run` on a clean clone of commit b301adb (this machine, 8 cores, 2026-12-21), as each bench wrote it to its log and `python3 tools/ci_times.py build/signoff/lane/spec` gathered it. The pytest tests and synthesis took about 3 minutes before it. The specification phase took about 62 minutes on the wall, above the 40-minute bound, for 481 CPU minutes, because the benches ran side by side on more threads than cores. The faults phase reruns the logic bench once (swapped votes) and the powerup bench at three corners (power-up fault), and took 318 s. The whole `.ci/run` took 4192 s on the wall and 509 CPU minutes (user and system time of every process it waited for). The ff lane's transient lost its step at 4 ps once and ran again at 2 ps.

| Run | Bench | Wall (s) | CPU (s) |
|---|---|---|---|
| channel/tt | channel | 0 | 0 |
| cmp/ff | cmp | 1162 | 1950 |
| cmp/ss | cmp | 1111 | 1855 |
| cmp/tt | cmp | 1149 | 1937 |
| delay/ff | delay | 1481 | 895 |
| delay/ss | delay | 1384 | 831 |
| delay/tt | delay | 1670 | 970 |
| ffe/ff | ffe | 332 | 151 |
| ffe/ss | ffe | 312 | 136 |
| ffe/tt | ffe | 317 | 142 |
| frontend/ff | frontend | 104 | 88 |
| frontend/ss | frontend | 109 | 89 |
| frontend/tt | frontend | 204 | 117 |
| lane/ff | lane | 3746 | 3107 |
| lane/ss | lane | 2417 | 1870 |
| lane/ss_wire_c_3e-16 | lane | 1895 | 1922 |
| lane/tt | lane | 2674 | 2081 |
| logic/tt | logic | 814 | 1355 |
| model/ff | model | 1123 | 2063 |
| model/ss | model | 1241 | 1943 |
| model/ss_wire_c_3e-16 | model | 1095 | 2003 |
| model/tt | model | 1118 | 1981 |
| pi/ff | pi | 319 | 233 |
| pi/ss | pi | 225 | 224 |
| pi/tt | pi | 266 | 229 |
| powerup/ff | powerup | 221 | 189 |
| powerup/ss | powerup | 270 | 188 |
| powerup/tt | powerup | 278 | 198 |
| slicer/ss | slicer | 182 | 137 |
| all | | 3746 (longest) | 28884 |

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

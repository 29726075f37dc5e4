# kapmoscquad

kapmoscquad is a quadrature MOS-C sine oscillator macro on IHP SG13G2 for the power-delivery monitor of a processor die. It gives I and Q outputs of 500 mV peak about a 0.80 V common mode, tuned by one voltage over 1 to 3 MHz and 4 to 12 MHz in two ranges, and it is meant to settle within 3 us of enable at 8 MHz. The loop is a first-order allpass on an ICFOA+ followed by a lossless integrator on an ICFOA-. Every resistor of the loop is an sg13_hv NMOS in triode between an ICFOA's Y and X terminals, which move in opposite directions about VCM so that the device's even-order terms cancel. Its gate voltage VC sets the frequency. An amplitude loop, an amplitude-good window, a VCM servo, a bias block and a start-up sequencer complete the macro.

This revision takes the fourth cut's servo, kick and amplitude loop into the third transistor cut, with its allpass stage drawn, a real-number model fitted from block runs, and the sequencer through the kit's stock OpenROAD flow. Every block exists as transistors, the allpass (ICFOA+, R1, the C1 and C2 banks and their switches) is laid out by a Magic Tcl script with zero DRC errors and an LVS match, and every whole-circuit bench simulates it extracted. The presets run from enable, the analog nodes are clamped while powered down, and the servo takes up the Z copies' offset in the bias wait, so the circuit settles within its rows at 8 MHz and 2 MHz at every corner from a first enable, from one long after power-up and on a second burst, and every one of 8 fixed-seed mismatch samples at tt, 3 at ss_cold and 24 at ff_hot settles within 3 us and raises READY, at ff_hot from releases of the amplitude loop up to 159 mV under its balance. The sequencer's clock gate admits EN at the next low phase of CLK, wherever EN rises, so its routed netlist kicks on the same clock edge as its RTL. The model's frequency lies within 3% of the transistors' at every corner. Still open: the tuning rows and the active current, since the starts near VC = 3.0 V run away; the ff_wcs crossing, whose 8 MHz point lies at VC = 2.88 V, and four smaller misses at the other crossings; the lowest amplitude over the mismatch samples (449.1 mV); and the allpass's own row at ff_hot (442 mV), since X1's capacitive current is not cancelled yet. The fourth cut's ICFOAs and frequency plan, which cancel X1's current and meet the allpass's own row, were built but are not taken yet. Every row that is not met stands in `signoff/pending` with its figure and reason, and the design notes record the cuts tried against each. The datasheet (doc/datasheet.rst) gives every row with its figures, the crossings and the plots.

## Block diagram

```
                 VC                                   VREF
                  |                                     |
      +-----------+-----------+              +----------+---------+
      |  allpass (ICFOA+)     |  I           |  rectifier + 4/pi  |
  Q ->|  C1, C2 banks, R1     |--+---------->|  replica           |
  |   +-----------+-----------+  |           +----+---------+-----+
  |          Z1 ^                |                |vsum     |vrep, 0.9, 1.1
  |    servo ---+                |            +---v---+ +---v----+
  |                              |            |  agc  | | agood  |--> AGOOD, QSIGN
  |   +-----------------------+  |            +---+---+ +--------+
  +---|  integrator (ICFOA-)  |<-+                | R2b gate
      |  C3, R2a, R2c, R2b    |<------------------+
      +-----------+-----------+
                  |                    pinbuf --> OUTI   (from I)
                  Q                    pinbuf --> OUTQ   (from Q)

  EN, RST_N, RANGE, CLK --> qosc_seq (1.2 V) --> lvlup --> ana_en, kick, range
  bias: start-up, power-down, VCM and the blocks' bias currents
```

## Ports

| port | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 3.0 V to 3.6 V |
| VDDD | supply | sequencer supply, 1.2 V |
| VC | input | tuning voltage, 0 V to 3.0 V, set for the wanted frequency at the operating temperature and supply |
| VREF | input | amplitude reference, 0.5 V |
| EN | input | enable, VDDD level |
| RST_N | input | sequencer reset, active low |
| RANGE | input | 1 selects 4 to 12 MHz, 0 selects 1 to 3 MHz |
| CLK | input | sequencer clock, 25 MHz |
| OUTI, OUTQ | output | quadrature outputs, each drives 2 pF |
| READY | output | amplitude good for 32 cycles with the loop oscillating |
| TIMEOUT | output | READY not reached 512 cycles after EN |

## Results

Figures are from the clean-clone sign-off of commit 59fe282 (`bash .ci/run`, which runs `signoff run signoff/allpass.toml` and `signoff run signoff/qosc.toml`). The whole-circuit benches simulate every block from its schematic except the allpass, which is extracted from its layout (view "schematic, allpass extracted"); ap8 is the extracted allpass alone. tt is 3.3 V, 27 C, ss_cold 3.0 V, 0 C, ff_hot 3.6 V, 100 C. run8 and run2 ramp the supplies from zero over 0.1 us and raise EN 0.1 us later, with VC at the corner's setting through 10 kOhm, VREF 0.5 V through 2 kOhm and 2 pF on OUTI and OUTQ; their late starts raise EN 20 us after the ramp, and run8's second burst raises EN again 1.5 us after a 4 us burst. Settling is the time from EN until both outputs stay within 10% of their final amplitude.

| row | limit | tt | ss_cold | ff_hot | bench | view | status |
|---|---|---|---|---|---|---|---|
| EN to READY, 8 MHz | at most 5 us | 3.40 us | 3.20 us | 4.32 us | run8 | schematic, allpass extracted | met |
| settling, 8 MHz | at most 3 us | 1.00 us | 0.88 us | 2.27 us | run8 | schematic, allpass extracted | met |
| settling, 8 MHz, EN 20 us after the supplies (READY in parentheses) | at most 3 us | 0.87 us (3.38 us) | 0.88 us (3.18 us) | 2.27 us (4.30 us) | run8 | schematic, allpass extracted | met |
| settling, 8 MHz, EN again 1.5 us after a 4 us burst (READY in parentheses) | at most 3 us | 0.87 us (3.38 us) | 0.88 us (3.14 us) | 2.27 us (4.30 us) | run8 | schematic, allpass extracted | met |
| amplitude I / Q, 8 MHz | 450 to 550 mV | 470 / 510 mV | 475 / 492 mV | 472 / 532 mV | run8 | schematic, allpass extracted | met |
| I/Q phase error, 8 MHz | at most 3 deg | 0.01 deg | 0.93 deg | 0.04 deg | run8 | schematic, allpass extracted | met |
| THD at the pins (core), 8 MHz | at most 2% | 1.28% (1.27%) | 1.13% (1.20%) | 1.96% (1.41%) | run8 | schematic, allpass extracted | met |
| AGC overshoot, 5% VREF step | at most 25% | 13.5% | 21.3% | 3.5% | run8 | schematic, allpass extracted | met |
| frequency after the Vc search | 7.84 to 8.16 MHz | 8.01 MHz | 7.97 MHz | 7.95 MHz | run8 | schematic, allpass extracted | met |
| largest amplitude after kick, core, 8 MHz (project) | at most 600 mV | 505 mV | 507 mV | 518 mV | run8 | schematic, allpass extracted | met |
| Q's mean from VCM, 8 MHz (project) | at most 50 mV | 11 mV | 16 mV | 11 mV | run8 | schematic, allpass extracted | met |
| settling, 2 MHz | at most 10 us | 4.01 us | 4.01 us | 2.51 us | run2 | schematic, allpass extracted | met |
| settling, 2 MHz, EN 20 us after the supplies (READY in parentheses) | at most 10 us | 4.01 us (6.58 us) | 4.01 us (6.70 us) | 2.51 us (4.26 us) | run2 | schematic, allpass extracted | met |
| amplitude I / Q, 2 MHz | 450 to 550 mV | 464 / 469 mV | 461 / 463 mV | 467 / 476 mV | run2 | schematic, allpass extracted | met |
| THD at the pins, 2 MHz | at most 2% | 0.92% | 0.70% | 1.30% | run2 | schematic, allpass extracted | met |
| frequency after the Vc search | 1.96 to 2.04 MHz | 1.996 MHz | 1.995 MHz | 1.992 MHz | run2 | schematic, allpass extracted | met |
| largest amplitude after kick, core, 2 MHz (project) | at most 600 mV | 468 mV | 494 mV | 471 mV | run2 | schematic, allpass extracted | met |
| Q's mean from VCM, 2 MHz (project) | at most 50 mV | 9 mV | 10 mV | 15 mV | run2 | schematic, allpass extracted | met |
| EN to READY, 8 mismatch samples, 8 MHz | at most 5 us | 2.76 to 4.36 us |  |  | mc8 | schematic, allpass extracted | met |
| amplitude of OUTI and OUTQ, 8 mismatch samples | 450 to 550 mV | 449.1 to 542.9 mV |  |  | mc8 | schematic, allpass extracted | missed in sample 1 (OUTI) |
| settling, mismatch samples (8 at tt, 3 at ss_cold, 24 at ff_hot), 8 MHz | at most 3 us | 0.89 to 2.17 us | 1.38 to 2.03 us | 1.25 to 2.99 us | mc8 | schematic, allpass extracted | met |
| EN to READY and settling, second burst with EN 7 ns into a high CLK phase | at most 5 us and 3 us |  |  | 4.31 us and 2.25 us | second_gates | schematic, allpass extracted, sequencer as its routed netlist on the kit's zero-delay cell models | met |
| high range at VC_lo = 1.85 V | at most 4 (tt) / 6 MHz | 3.88 MHz on 520 to 707 mV | 3.19 MHz on 575 to 747 mV | 4.33 MHz on 519 to 705 mV | tune | schematic, allpass extracted | missed: not steady, Q above 550 mV |
| high range at VC = 3.0 V | at least 12 (tt) / 10 MHz | 12.59 MHz on 484 to 528 mV | 11.54 MHz on 210 to 644 mV | 11.81 MHz on 493 to 528 mV | tune | schematic, allpass extracted | missed at ss_cold: not steady |
| low range at VC_lo | at most 1 (tt) / 1.5 MHz | 0.65 MHz on 456 to 557 mV | dies | 0.76 MHz on 465 to 583 mV | tune | schematic, allpass extracted | missed: not steady |
| low range at VC = 3.0 V | at least 3 (tt) / 2.5 MHz | 3.21 MHz on 431 to 512 mV | 2.91 MHz on 430 to 491 mV | 3.01 MHz on 476 to 543 mV | tune | schematic, allpass extracted | missed at tt and ss_cold: not steady |
| EN to READY at the low end of the low range | at most 20 us | 12.6 us | none | 9.5 us | tune | schematic, allpass extracted | missed at ss_cold |
| I/Q phase sigma, open loop | at most 1 deg | 0.36 deg (30 samples) |  |  | phase_ac | schematic | met |
| rectifier amplitude, every sample | 450 to 550 mV | 479 to 530 mV (30 samples) |  |  | rect | schematic | met |
| active current, VC = 3.0 V | at most 1.0 mA | 1.323 mA |  |  | active | schematic, allpass extracted | missed |
| powered down, CLK running or stopped | at most 2 uA |  |  | 1.76 uA | pd | schematic, allpass extracted, sequencer as routed cells | met |
| ICFOA peaking, loop loads | at most 1 dB | 0.27 dB | 0.89 dB | 0.96 dB | stab | schematic | met |
| bias start-up | at most 0.3 us | 0.061 us | 0.047 us | 0.076 us | startup | schematic | met |
| sequencer reset, unknown outputs | 0 | 0 |  |  | seq | RTL | met |
| sequencer bench around the model, failures | 0 | 0 |  |  | seq | RTL and model | met |
| kick on the 19th CLK edge after EN for 4 cycles, EN anywhere in a CLK period, misses | 0 | 0 and 0 |  |  | seq | RTL, and routed netlist on the kit's zero-delay cell models | met |
| model frequency against the transistors, 8 and 2 MHz | at most 3% | 2.12% | 0.59% | 2.74% | model | model against schematic, allpass extracted | met |
| route violations, setup slack (slow), hold slack (fast) | 0, at least 0, at least 0 | 0, 19.51 ns, 0.114 ns |  |  | flow | routed standard cells, 5% derate | met |
| phase noise at 1 MHz from 8 MHz (stretch) | at most -100 dBc/Hz | -108.9 dBc/Hz |  |  | pn | Leeson estimate from .noise, schematic, allpass extracted | met |
| frequency pushing, VDDA 3.0 to 3.6 V (stretch) | at most 1 %/V | 0.91 %/V | 1.01 %/V | 0.90 %/V | push | schematic, allpass extracted | missed at ss_cold (a stretch row, which gates nothing) |
| allpass I, Q at 500 mV and 8 MHz | 450 to 550 mV | 456 mV | 474 mV | 442 mV | ap8 | extracted | missed at ff_hot |

The whole-circuit transient decks and the model's block runs use ngspice's KLU solver. In that sign-off the main transient of run8 took 667, 613 and 643 s of ngspice's transient analysis time on one thread (tran_s, tt, ss_cold, ff_hot) and run2's 681, 696 and 638 s, with up to 20 other simulations sharing the 8 cores, over the 5-minute aim for one whole-circuit transient, and the model bench took 867, 927 and 810 s a corner (model's wall_s). The model's figures are labelled model, and the transistor runs it compares with use the model's own VC for 8 MHz and 2 MHz. push runs at the VC that the open-loop AC search gives for 8 MHz, and its window still sees the amplitude settling, so its figures are good to about 1.5 %/V. At tt two tune runs at VC = 3.0 V stop with "timestep too small" after their starts run away, so tune gives no figure of those points, nor any figure taken over every point. mc8 runs 8 fixed-seed mismatch samples at tt with VC fixed at run8's tt setting (2.352 V). ap8 reads the allpass once the servo has held I's mean within 10 mV of VCM, 5.6 us after kick. The clean-clone CI time is given under "Set-up and use".

## Supply current by block

The active bench puts every block of the top netlist on its own VDDA branch and prints each branch's current (tt, VC = 3.0 V, high range, 3 to 4 us after EN, schematic with the allpass extracted, clean-clone sign-off of commit 59fe282). The sequencer is co-simulated RTL in this bench, so its cells draw no current; VDDD gives 0.27 uA to the level shifters.

| block | measured, uA | budget, uA |
|---|---|---|
| allpass (ICFOA+ with its W buffer) | 383.3 | 250 |
| integrator (ICFOA- with its W buffer) | 497.2 | 300 |
| pin buffers, OUTI and OUTQ | 97.9 and 97.7 | 160 |
| rectifier and replica | 69.9 | 60 |
| agc, agood and servo | 13.9, 22.7 and 39.6 | 30 |
| bias and VCM | 100.9 | 30 |
| level shifters | under 0.02 | |
| sequencer (VDDD) | not simulated as cells here | 20 |
| total (limit 1000) | 1323 | 850 |

## Drawn allpass

| figure | value | run |
|---|---|---|
| DRC errors (kit's KLayout deck) | 0 | signoff run signoff/allpass.toml |
| LVS | match | signoff run signoff/allpass.toml |
| area | 74,501 um2 | signoff run signoff/allpass.toml |
| LU.b and wide-metal spacing, own scripts | 0 and 0 | rules bench |
| wiring capacitance of X1, Z1, Y1, Q, I | 25, 55, 67, 159 and 34 fF | signoff extract, development run |

## Planted faults

Each fault is a patch that signoff applies to a copy of the project, a slip that a designer could make. The product files are never changed by it.

| patch | slip | caught by | configuration |
|---|---|---|---|
| tests/faults/replica_weight.patch | the replica's 4/pi weight lost in its output mirror | rect_amplitude | qosc |
| tests/faults/replica_clamps.patch | the ICFOA+'s replica gates drawn without their power-down clamps | idd_powerdown | qosc |
| tests/faults/rectifier_reference.patch | the rectifier's reference wired to VCM in the top netlist | model_frequency | qosc |
| tests/faults/ready_not_held.patch | READY dropped with AGOOD instead of held until reset | seq_bench | qosc |
| tests/faults/crossed_pair.patch | one half of the ICFOA+'s X output pair strapped to the Z drain in the drawn quad | LVS | allpass |
| tests/faults/r1_open.patch | the allpass's R1 left out | the whole circuit must end in TIMEOUT, by `make r1open` outside CI | none |

## Set-up and use

`signoff` is a tool that this project needs: it runs the benches at every corner and judges them against the specification's limits. Its last line gives the verdict, and only SIGNOFF PASS is signed off. The project also uses ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Magic 8.3 for the layout, KLayout's Python (`PYTHON_EXE`) for the project's own rule scripts and the layout plot, Icarus Verilog 13 for the sequencer and the model, OpenROAD-flow-scripts under `FLOW_HOME` with OpenROAD and yosys for the sequencer's flow, and Tcl 8.6, all present on the development machines. The plots need gnuplot, which `make plots` installs from Debian's packages.

| command | what it does |
|---|---|
| `make main` | builds the sequencer and the allpass layout and runs the whole oscillator at tt (bench run8), printing its figures |
| `make test` | runs the measurement, rule-script and sequencer tests; the last line reads `N passed, N failed` |
| `make layout` | draws the allpass into build/layout/allpass.gds from its netlists |
| `make rules` | the project's own LU.b and wide-metal spacing counts on the drawn allpass |
| `make bench BENCH=tune CORNER=ss_cold` | one bench at one corner |
| `make signoff` | `signoff run signoff/qosc.toml`, every bench at every corner |
| `make crossings` | each block's shortest bench at the crossings, outside CI |
| `make r1open` | run8's whole circuit with R1 left open in a patched copy, outside CI |
| `make flow` | runs the sequencer through the stock OpenROAD flow and regenerates flow/qosc_seq_routed.v and ip/seq_gates.spice |
| `make model-params` | fits the model at tt and regenerates model/params_tt.txt, which the sequencer's bench reads |
| `make model-records` | the model's frequency against VC in both ranges and its start-up envelope at tt, ss_cold and ff_hot, outside CI |
| `make plots` | the datasheet's plots in doc/plots/ from a run8 at tt, the model records and the drawn allpass |

`.ci/run` installs make, Tcl and patch, builds the sequencer and the layout, runs `make test`, then `signoff run` on every configuration in `signoff/` (signoff/allpass.toml for the drawn stage, signoff/qosc.toml for the macro), and prints `signoff/pending`. A clean-clone run of `bash .ci/run` on commit 4f7402f (empty HOME, CI=true, 8 cores, nothing else running) exited 1 after about 4800 s, far over the 30-minute aim, with `make test` at 70 passed and 0 failed, SIGNOFF OPEN for the allpass and SIGNOFF FAIL for qosc on model_frequency and the rectifier_reference fault. qosc's spec check took 3403 s and its planted faults 851 s, and the allpass's spec check 426 s. The commit after it mends the model bench's fit (model_frequency 2.50%, 1.21% and 2.73%, and 9.75% at tt with the rectifier fault, development runs) and brings the documents to that run's figures; it had no clean-clone run of its own.

## Repository

| folder | holds |
|---|---|
| ip/ | one block a file; qosc is the top netlist |
| rtl/ | the sequencer qosc_seq |
| model/ | the real-number model qosc_model, its testbench, the typical corner's fitted parameters and the records script |
| flow/ | the OpenROAD flow script, its configuration, SDC and hooks, the routed netlist and the script that types it out as a subcircuit |
| layout/ | the Magic Tcl script that draws the allpass, and the GDS layer fix-up it calls |
| bench/ | one deck or command bench for each row family, the crossings configuration |
| tcl/ | measurements, the Vc search, the bench driver, the model fit, the own rule scripts and the plots |
| tests/ | tests of the Tcl, the rule scripts and the RTL, planted faults in tests/faults/ |
| signoff/ | configurations, the copies of the locked limits, the pending list |
| doc/ | datasheet, design review, design notes, plots |

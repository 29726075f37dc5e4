# kapmoscquad

kapmoscquad is a quadrature MOS-C sine oscillator macro on IHP SG13G2 for the power-delivery monitor of a processor die. It gives I and Q outputs of 500 mV peak about a 0.80 V common mode, tuned by one voltage over 1 to 3 MHz and 4 to 12 MHz in two ranges, and it is meant to settle within 3 us of enable at 8 MHz. The loop is a first-order allpass on an ICFOA+ followed by a lossless integrator on an ICFOA-. Every resistor of the loop is an sg13_hv NMOS in triode between an ICFOA's Y and X terminals, which move in opposite directions about VCM so that the device's even-order terms cancel. Its gate voltage VC sets the frequency. An amplitude loop, an amplitude-good window, a VCM servo, a bias block and a start-up sequencer complete the macro.

This revision takes the fourth cut's servo, kick and amplitude loop into the third transistor cut, with its allpass stage drawn, a real-number model fitted from block runs, and the sequencer through the kit's stock OpenROAD flow. Every block exists as transistors, the allpass (ICFOA+, R1, the C1 and C2 banks and their switches) is laid out by a Magic Tcl script with zero DRC errors and an LVS match, and every whole-circuit bench simulates it extracted. A PI servo now holds Q's mean within 27 mV of VCM, and kick releases the loop on its orbit with R1 held off, so the circuit settles within its rows at 8 MHz and 2 MHz at every corner, runs within 2% of both, and raises READY at every corner. The model's frequency lies within 3% of the transistors' at every corner. The starts at VC = 3.0 V still run away, so the tuning rows and the active current stay open, Q runs above I at 8 MHz since X1's capacitive current is not cancelled yet, and THD at ff_hot and the AGC overshoot at ss_cold miss their rows. The fourth cut's ICFOAs and frequency plan, which cancel X1's current and meet the allpass's own row, were built but are not taken yet. Every row that is not met stands in `signoff/pending` with its figure and reason, and the design notes record the cuts tried against each. The datasheet (doc/datasheet.rst) gives every row with its figures, the crossings and the plots.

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

Figures are from development runs of the sign-off benches on this revision (`signoff sim signoff/qosc.toml BENCH` and `signoff sim signoff/allpass.toml ap8`, every corner), with the same netlists, seeds and benches as `bash .ci/run`. The whole-circuit benches simulate every block from its schematic except the allpass, which is extracted from its layout (view "schematic, allpass extracted"); ap8 is the extracted allpass alone. tt is 3.3 V, 27 C, ss_cold 3.0 V, 0 C, ff_hot 3.6 V, 100 C.

| row | limit | tt | ss_cold | ff_hot | bench | view | status |
|---|---|---|---|---|---|---|---|
| EN to READY, 8 MHz | at most 5 us | 2.64 us | 3.96 us | 3.60 us | run8 | schematic, allpass extracted | met |
| settling, 8 MHz | at most 3 us | 0.62 us | 2.14 us | 2.24 us | run8 | schematic, allpass extracted | met |
| amplitude I / Q, 8 MHz | 450 to 550 mV | 520 / 557 mV | 525 / 536 mV | 540 / 607 mV | run8 | schematic, allpass extracted | I met, Q missed at tt and ff_hot |
| I/Q phase error, 8 MHz | at most 3 deg | 0.42 deg | 0.49 deg | 0.13 deg | run8 | schematic, allpass extracted | met |
| THD at the pins (core), 8 MHz | at most 2% | 1.48% (1.42%) | 1.33% (1.33%) | 5.01% (1.54%) | run8 | schematic, allpass extracted | missed at ff_hot |
| AGC overshoot, 5% VREF step | at most 25% | 19.0% | 31.5% | 7.0% | run8 | schematic, allpass extracted | missed at ss_cold |
| frequency after the Vc search | 7.84 to 8.16 MHz | 8.00 MHz | 7.94 MHz | 8.03 MHz | run8 | schematic, allpass extracted | met |
| largest amplitude after kick, core, 8 MHz (project) | at most 600 mV | 573 mV | 566 mV | 578 mV | run8 | schematic, allpass extracted | met |
| Q's mean from VCM, 8 MHz (project) | at most 50 mV | 7 mV | 17 mV | 7 mV | run8 | schematic, allpass extracted | met |
| settling, 2 MHz | at most 10 us | 4.01 us | 4.52 us | 3.50 us | run2 | schematic, allpass extracted | met |
| amplitude I / Q, 2 MHz | 450 to 550 mV | 517 / 518 mV | 506 / 505 mV | 538 / 542 mV | run2 | schematic, allpass extracted | met |
| THD at the pins, 2 MHz | at most 2% | 1.12% | 0.81% | 2.22% | run2 | schematic, allpass extracted | missed at ff_hot |
| frequency after the Vc search | 1.96 to 2.04 MHz | 1.995 MHz | 1.992 MHz | 2.000 MHz | run2 | schematic, allpass extracted | met |
| largest amplitude after kick, core, 2 MHz (project) | at most 600 mV | 516 mV | 505 mV | 533 mV | run2 | schematic, allpass extracted | met |
| Q's mean from VCM, 2 MHz (project) | at most 50 mV | 2 mV | 27 mV | 15 mV | run2 | schematic, allpass extracted | met |
| high range at VC_lo = 1.85 V | at most 4 (tt) / 6 MHz | none | none | none | tune | schematic, allpass extracted | missed: Q reaches 707 to 740 mV |
| high range at VC = 3.0 V | at least 12 (tt) / 10 MHz | none | none | none | tune | schematic, allpass extracted | missed: the start runs away |
| low range at VC_lo | at most 1 (tt) / 1.5 MHz | none | none | none | tune | schematic, allpass extracted | missed: 520 to 651 mV at tt |
| low range at VC = 3.0 V | at least 3 (tt) / 2.5 MHz | none | 2.83 MHz | none | tune | schematic, allpass extracted | met at ss_cold only |
| I/Q phase sigma, open loop | at most 1 deg | 0.39 deg (30 samples) | | | phase_ac | schematic | met |
| rectifier amplitude, every sample | 450 to 550 mV | 479 to 530 mV (30 samples) | | | rect | schematic | met |
| active current, VC = 3.0 V | at most 1.0 mA | 1.299 mA | | | active | schematic, allpass extracted | missed |
| powered down, CLK running or stopped | at most 2 uA | | | 1.66 uA | pd | schematic, allpass extracted, sequencer as routed cells | met |
| ICFOA peaking, loop loads | at most 1 dB | 0.27 dB | 0.89 dB | 0.96 dB | stab | schematic | met |
| bias start-up | at most 0.3 us | 0.061 us | 0.047 us | 0.076 us | startup | schematic | met |
| sequencer reset, unknown outputs | 0 | 0 | | | seq | RTL | met |
| sequencer bench around the model, failures | 0 | 0 | | | seq | RTL and model | met |
| model frequency against the transistors, 8 and 2 MHz | at most 3% | 1.65% | 0.50% | 2.83% | model | model against schematic, allpass extracted | met |
| route violations, setup slack (slow), hold slack (fast) | 0, at least 0, at least 0 | 0, 19.53 ns, 0.124 ns | | | flow | routed standard cells, 5% derate | met |
| phase noise at 1 MHz from 8 MHz (stretch) | at most -100 dBc/Hz | -108.9 dBc/Hz | | | pn | Leeson estimate from .noise, schematic, allpass extracted | met |
| frequency pushing, VDDA 3.0 to 3.6 V (stretch) | at most 1 %/V | 0.83 %/V | 1.53 %/V | 1.01 %/V | push | schematic, allpass extracted | missed at ss_cold and ff_hot |
| allpass I, Q at 500 mV and 8 MHz | 450 to 550 mV | 455 mV | 479 mV | 436 mV | ap8 | extracted | missed at ff_hot |

The whole-circuit transient decks and the model's block runs use ngspice's KLU solver, and the main transient of run8 took 284, 382 and 293 s of ngspice's transient analysis time on one thread (tran_s, tt, ss_cold, ff_hot) and run2's 305, 309 and 295 s, in development runs with up to 15 other simulations sharing the 8 cores, so the ss_cold run8 figure is over the 5-minute aim for one whole-circuit transient on that loaded machine. The model bench took 804, 883 and 782 s a corner on the same loaded machine (model's wall_s). The model's figures are labelled model, and the transistor runs it compares with use the model's own VC for 8 MHz and 2 MHz. push runs at the VC that the open-loop AC search gives for 8 MHz, and its window still sees the amplitude settling, so its figures are good to about 1.5 %/V. The clean-clone CI time is given under "Set-up and use".

## Supply current by block

The active bench puts every block of the top netlist on its own VDDA branch and prints each branch's current (tt, VC = 3.0 V, high range, 3 to 4 us after EN, schematic with the allpass extracted, development run of this revision). The start at VC = 3.0 V still runs away, so OUTQ swings 2.24 V peak to peak there instead of 1.0 V, and the class-AB stages draw more than they would at 500 mV. The sequencer is co-simulated RTL in this bench and draws no VDDD current.

| block | measured, uA | budget, uA |
|---|---|---|
| allpass (ICFOA+ with its W buffer) | 377.1 | 250 |
| integrator (ICFOA- with its W buffer) | 492.5 | 300 |
| pin buffers, OUTI and OUTQ | 95.0 and 100.4 | 160 |
| rectifier and replica | 81.0 | 60 |
| agc, agood and servo | 13.8, 21.7 and 16.9 | 30 |
| bias and VCM | 100.9 | 30 |
| level shifters | under 0.02 | |
| sequencer (VDDD) | not simulated as cells here | 20 |
| total (limit 1000) | 1299 | 850 |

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

`.ci/run` installs make, Tcl and patch, builds the sequencer and the layout, runs `make test`, then `signoff run` on every configuration in `signoff/` (signoff/allpass.toml for the drawn stage, signoff/qosc.toml for the macro), and prints `signoff/pending`. Clean-clone runs of `bash .ci/run` (empty HOME, CI=true, 8 cores, nothing else running) exited 0 after 1831 s (commit 7cd9928) and 1841 s (commit a6494d2, which only moves a shared window helper in tcl/measure.tcl), about 30 s over the 30-minute aim, each with `make test` at 70 passed and 0 failed, SIGNOFF OPEN for both configurations and every miss on the pending list. The model bench took 498, 562 and 490 s a corner in the first of them (wall_s).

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

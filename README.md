# kapmoscquad

kapmoscquad is a quadrature MOS-C sine oscillator macro on IHP SG13G2 for the power-delivery monitor of a processor die. It gives I and Q outputs of 500 mV peak about a 0.80 V common mode, tuned by one voltage over 1 to 3 MHz and 4 to 12 MHz in two ranges, and it is meant to settle within 3 us of enable at 8 MHz. The loop is a first-order allpass on an ICFOA+ followed by a lossless integrator on an ICFOA-. Every resistor of the loop is an sg13_hv NMOS in triode between an ICFOA's Y and X terminals, which move in opposite directions about VCM so that the device's even-order terms cancel. Its gate voltage VC sets the frequency. An amplitude loop, an amplitude-good window, a VCM servo, a bias block and a start-up sequencer complete the macro.

This revision is the first transistor cut with its allpass stage drawn. Every block exists as transistors, the allpass (ICFOA+, R1, the C1 and C2 banks and their switches) is laid out by a Magic Tcl script with zero DRC errors and an LVS match, and every whole-circuit bench simulates it extracted. The circuit runs at 8 MHz at every corner, but its amplitude loop does not hold at the top of each range or in the low range, and THD, settling, AGC overshoot, active current and ICFOA peaking miss their rows. Every row that is not met stands in `signoff/pending` with its figure and reason.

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
      |  C3 bank, R2a, R2b    |<------------------+
      +-----------+-----------+
                  |                    pinbuf --> OUTI   (from I)
                  Q                    pinbuf --> OUTQ   (from Q)

  EN, RST_N, RANGE, CLK --> qosc_seq (1.2 V) --> lvlup --> ana_en, kick, range
  bias: start-up, power-down, VCM and 10 uA to every block
```

## Ports

| port | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply, 3.0 V to 3.6 V |
| VDDD | supply | sequencer supply, 1.2 V |
| VC | input | tuning voltage, 0 V to 3.0 V |
| VREF | input | amplitude reference, 0.5 V |
| EN | input | enable, VDDD level |
| RST_N | input | sequencer reset, active low |
| RANGE | input | 1 selects 4 to 12 MHz, 0 selects 1 to 3 MHz |
| CLK | input | sequencer clock, 25 MHz |
| OUTI, OUTQ | output | quadrature outputs, each drives 2 pF |
| READY | output | amplitude good for 32 cycles with the loop oscillating |
| TIMEOUT | output | READY not reached 512 cycles after EN |

## Results

All figures are schematic, from `signoff run signoff/qosc.toml` on this revision's development machine (8 cores, 11 minutes). tt is 3.3 V, 27 C, ss_cold 3.0 V, 0 C, ff_hot 3.6 V, 100 C.

| row | limit | tt | ss_cold | ff_hot | run | status |
|---|---|---|---|---|---|---|
| EN to READY, 8 MHz | at most 5 us | 3.52 us | 4.32 us | 3.68 us | run8 | met |
| settling, 8 MHz | at most 3 us | 2.13 us | 3.39 us | 2.54 us | run8 | missed at ss_cold |
| amplitude I / Q, 8 MHz | 450 to 550 mV | 516 / 513 mV | 535 / 515 mV | 520 / 528 mV | run8 | met |
| I/Q phase error, 8 MHz | at most 3 deg | 0.15 deg | 1.04 deg | 0.32 deg | run8 | met |
| THD, 8 MHz | at most 2% | 3.83% | 2.76% | 5.50% | run8 | missed |
| AGC overshoot, 5% VREF step | at most 25% | 110% | 157% | 70% | run8 | missed |
| settling, 2 MHz | at most 10 us | none | none | none | run2 | missed: the low range's amplitude loop does not settle |
| amplitude I / Q, 2 MHz | 450 to 550 mV | 967 / 1380 mV | 997 / 1199 mV | 1019 / 1592 mV | run2 | missed |
| THD, 2 MHz | at most 2% | 23% | 32% | 18% | run2 | missed |
| high range at VC_lo = 1.85 V | at most 4 (tt) / 6 MHz | 3.37 MHz | 2.38 MHz | 4.02 MHz | tune | met |
| high range at VC = 3.0 V | at least 12 (tt) / 10 MHz | 5.83 MHz | 11.57 MHz | 12.49 MHz | tune | missed: no steady amplitude there |
| low range at VC_lo | at most 1 (tt) / 1.5 MHz | 0.75 MHz | none | 0.83 MHz | tune | missed at ss_cold |
| low range at VC = 3.0 V | at least 3 (tt) / 2.5 MHz | 2.62 MHz | 3.02 MHz | 3.50 MHz | tune | missed at tt |
| I/Q phase sigma, open loop | at most 1 deg | 0.24 deg (30 samples) | | | phase_ac | met |
| active current, VC = 3.0 V | at most 1.0 mA | 1.39 mA | | | active | missed |
| powered down, CLK running | at most 2 uA | | | 0.85 uA | pd | met |
| ICFOA peaking | at most 1 dB | 0.54 dB | 0.84 dB | 1.30 dB | stab | missed at ff_hot |
| bias start-up | at most 0.3 us | 0.061 us | 0.047 us | 0.076 us | startup | met |
| sequencer reset, unknown outputs | 0 | 0 | | | seq | met |

The model, the sequencer's bench around the model, the flow, phase noise and pushing are not built yet and stand in `signoff/pending`, as do the layout of the allpass, the planted faults and the crossings. A whole-circuit run at 8 MHz (run8: the Vc search and a 7.4 us transient) took 2.3 to 4.8 minutes on one thread in this revision's runs. The whole sign-off took 11 minutes of wall time on 8 cores (67 minutes of processor time).

## Set-up and use

`signoff` is a tool that this project needs: it runs the benches at every corner and judges them against the specification's limits. Its last line gives the verdict, and only SIGNOFF PASS is signed off. The project also uses ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Magic 8.3 for the layout, KLayout's Python (`PYTHON_EXE`) for the project's own rule scripts, Icarus Verilog 13, Tcl 8.6 and yosys, all present on the development machines.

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

`.ci/run` installs make, Tcl and patch, builds the sequencer and the layout, runs `make test`, then `signoff run` on every configuration in `signoff/` (signoff/allpass.toml for the drawn stage, signoff/qosc.toml for the macro), and prints `signoff/pending`.

## Repository

| folder | holds |
|---|---|
| ip/ | one block a file; qosc is the top netlist |
| rtl/ | the sequencer qosc_seq |
| layout/ | the Magic Tcl script that draws the allpass, and the GDS layer fix-up it calls |
| bench/ | one deck or command bench for each row family, the crossings configuration |
| tcl/ | measurements, the Vc search, the bench driver and the own rule scripts |
| tests/ | tests of the Tcl, the rule scripts and the RTL, planted faults in tests/faults/ |
| signoff/ | configurations, the copies of the locked limits, the pending list |
| doc/ | design review, design notes |

# kapmoscquad

kapmoscquad is a quadrature MOS-C sine oscillator macro on IHP SG13G2 for the power-delivery monitor of a processor die. It gives I and Q outputs of 500 mV peak about a 0.80 V common mode, tuned by one voltage over 1 to 3 MHz and 4 to 12 MHz in two ranges, and it is meant to settle within 3 us of enable at 8 MHz. The loop is a first-order allpass on an ICFOA+ followed by a lossless integrator on an ICFOA-. Every resistor of the loop is an sg13_hv NMOS in triode between an ICFOA's Y and X terminals, which move in opposite directions about VCM so that the device's even-order terms cancel. Its gate voltage VC sets the frequency. An amplitude loop, an amplitude-good window, a VCM servo, a bias block and a start-up sequencer complete the macro.

This is the first transistor cut: every block exists as transistors and the whole circuit runs at the typical corner. The results below are schematic figures. Rows that are not met stand in `signoff/pending` with their reason.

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

RESULTS_TABLE

## Set-up and use

`signoff` is a tool that this project needs: it runs the benches at every corner and judges them against the specification's limits. Its last line gives the verdict, and only SIGNOFF PASS is signed off. The project also uses ngspice 45 with the IHP SG13G2 kit under `PDK_ROOT`, Icarus Verilog 13, Tcl 8.6 and yosys, all present on the development machines.

| command | what it does |
|---|---|
| `make main` | builds the sequencer and runs the whole oscillator at tt (bench run8), printing its figures |
| `make test` | runs the measurement and sequencer tests; the last line reads `N passed, N failed` |
| `make bench BENCH=tune CORNER=ss_cold` | one bench at one corner |
| `make signoff` | `signoff run signoff/qosc.toml`, every bench at every corner |

`.ci/run` installs make and Tcl, runs `make test`, then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`.

## Layout

| folder | holds |
|---|---|
| ip/ | one block a file; qosc is the top netlist |
| rtl/ | the sequencer qosc_seq |
| bench/ | one deck or command bench for each row family |
| tcl/ | measurements, the Vc search and the bench driver |
| tests/ | tests of the Tcl and the RTL |
| signoff/ | configuration, the copy of the locked limits, the pending list |
| doc/ | design review, design notes |

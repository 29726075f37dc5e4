kapmoscquad datasheet
=====================

kapmoscquad is a quadrature sine oscillator macro on IHP SG13G2 for the power-delivery monitor of a processor die. It gives I and Q outputs of 500 mV peak about a 0.80 V common mode, tuned by one voltage over two ranges (1 to 3 MHz and 4 to 12 MHz), and it is meant to settle within 3 us of enable at 8 MHz. A first-order allpass on an ICFOA+ and a lossless integrator on an ICFOA- form the loop, and every loop resistor is an sg13_hv NMOS in triode between an ICFOA's Y and X terminals, whose opposite swings about VCM cancel the device's even-order terms. VC sets the frequency through those gates, RANGE switches the cap_cmim banks, an amplitude loop holds the outputs at VREF, and a sequencer on the 1.2 V supply powers the analog up, kicks the loop onto its final circle and raises READY. The macro is built and simulated in full, but several rows of the specification are still missed (see "Results" and "Open rows").

Block diagram
-------------

::

                 VC                                   VREF
                  |                                     |
      +-----------+-----------+              +----------+---------+
      |  allpass (ICFOA+)     |  I           |  rectifier + 4/pi  |
  Q ->|  C1, C2 banks, R1     |--+---------->|  replica           |
  |   +-----------+-----------+  |           +----+---------+-----+
  |          Z1 ^                |                |vsum     |vrep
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

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - VDDA, VSSA
     - supply
     - analog supply, 3.0 V to 3.6 V
   * - VDDD
     - supply
     - sequencer supply, 1.2 V (1.08 V to 1.32 V)
   * - VC
     - input
     - tuning voltage, 0 V to 3.0 V, driven through up to 10 kOhm, set for the wanted frequency at the operating temperature and supply
   * - VREF
     - input
     - amplitude reference, 0.5 V, driven through up to 2 kOhm
   * - EN
     - input
     - enable, VDDD level
   * - RST_N
     - input
     - sequencer reset, active low
   * - RANGE
     - input
     - 1 selects 4 to 12 MHz, 0 selects 1 to 3 MHz, latched at enable
   * - CLK
     - input
     - sequencer clock, 25 MHz
   * - OUTI, OUTQ
     - output
     - quadrature outputs, I leading Q by 90 degrees, each into up to 2 pF
   * - READY
     - output
     - amplitude good for 32 cycles with two rising QSIGN edges after kick, held until reset
   * - TIMEOUT
     - output
     - READY not reached 512 cycles after EN, held until reset

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - VDDA
     - 3.0 V to 3.6 V
   * - VDDD
     - 1.08 V to 1.32 V
   * - temperature
     - 0 C to 100 C
   * - VC
     - 0 V to 3.0 V, usable from the range's low end to 3.0 V, set for the wanted frequency at the operating temperature and supply
   * - load on OUTI and OUTQ
     - 2 pF each
   * - CLK
     - 25 MHz, VDDD levels

Operation
---------

EN high starts the sequencer's clock. It sets ana_en and latches RANGE, waits 8 cycles for the bias, and holds kick for 4 cycles. The amplitude filter is preset from EN on, and R2b's gate is held off until kick. Kick holds R1's gate low, shorts C1 and C2 for its first 60 ns, then drives Z1 to VCM + VREF cos(phi) while Q is held at VCM + VREF sin(phi), so the loop is released on its final circle with C1 uncharged. The servo's integrator is preset at the same time. The amplitude loop then brings the rectified sum of I and Q to the 4/pi replica of VREF, and the PI servo holds Q's mean on VCM. READY rises once AGOOD has held for 32 cycles with at least two rising edges of QSIGN, and TIMEOUT rises if READY has not come 512 cycles after EN. EN low or RST_N low resets every flop, stops the clock through its gate and powers the analog down, and a clock that stops before EN falls still powers it down. EN or RST_N must be low while VDDA and VDDD come up.

Results
-------

Every row of the specification and of the project is listed with its limit and its figures at tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C, wcs passives) and ff_hot (3.6 V, 100 C, bcs passives). A row judged at one corner has a figure there only. The figures come from development runs of the sign-off benches on this revision (`signoff sim signoff/qosc.toml BENCH`, `signoff sim signoff/allpass.toml BENCH`), with the netlists, seeds and benches that `bash .ci/run` uses. The view names what was simulated. "Schematic, allpass extracted" means every block from its schematic with wire estimates except the allpass, which is extracted from its layout. The model's figure compares the model (Icarus, parameters fitted from block runs at the same corner) with the transistors at the model's own VC for 8 MHz and 2 MHz. A tune point counts only when both outputs stay within 450 to 550 mV through its window.

The tune rows' figures below are from the previous revision's loop. In the clean-clone sign-off of this revision tune gave a steady point only at VC = 3.0 V in the low range at ss_cold (2.83 MHz), READY at the low end of the low range in 13.4 us (tt) and 12.6 us (ff_hot), and unsteady points elsewhere (the pending list gives each span), since the starts at VC = 3.0 V still run away.

.. list-table::
   :header-rows: 1
   :widths: 30 14 14 14 14 8 16

   * - row
     - limit
     - tt
     - ss_cold
     - ff_hot
     - bench
     - view
   * - EN to READY, 8 MHz (function, function_tt)
     - at most 5 us
     - 2.64 us
     - 3.96 us
     - 3.60 us
     - run8
     - schematic, allpass extracted
   * - settling, 8 MHz (settle_8mhz)
     - at most 3 us
     - 0.62 us
     - 2.14 us
     - 2.24 us
     - run8
     - schematic, allpass extracted
   * - amplitude I, 8 MHz (amp_i_8mhz)
     - 450 to 550 mV
     - 520 mV
     - 525 mV
     - 540 mV
     - run8
     - schematic, allpass extracted
   * - amplitude Q, 8 MHz (amp_q_8mhz)
     - 450 to 550 mV
     - 557 mV, missed
     - 536 mV
     - 607 mV, missed
     - run8
     - schematic, allpass extracted
   * - I/Q phase error, 8 MHz (iq_phase_8mhz)
     - at most 3 deg
     - 0.42 deg
     - 0.49 deg
     - 0.13 deg
     - run8
     - schematic, allpass extracted
   * - THD at the pins, 8 MHz (thd_8mhz), core in parentheses
     - at most 2%
     - 1.48% (1.42%)
     - 1.33% (1.33%)
     - 5.01% (1.54%), missed
     - run8
     - schematic, allpass extracted
   * - AGC overshoot, 5% VREF step (agc_overshoot)
     - at most 25%
     - 19.0%
     - 31.5%, missed
     - 7.0%
     - run8
     - schematic, allpass extracted
   * - frequency after the VC search (run8_frequency)
     - 7.84 to 8.16 MHz
     - 8.00 MHz
     - 7.94 MHz
     - 8.03 MHz
     - run8
     - schematic, allpass extracted
   * - settling, 2 MHz (settle_2mhz)
     - at most 10 us
     - 4.01 us
     - 4.52 us
     - 3.50 us
     - run2
     - schematic, allpass extracted
   * - amplitude I, 2 MHz (amp_i_2mhz)
     - 450 to 550 mV
     - 517 mV
     - 506 mV
     - 538 mV
     - run2
     - schematic, allpass extracted
   * - amplitude Q, 2 MHz (amp_q_2mhz)
     - 450 to 550 mV
     - 518 mV
     - 505 mV
     - 542 mV
     - run2
     - schematic, allpass extracted
   * - THD at the pins, 2 MHz (thd_2mhz)
     - at most 2%
     - 1.12%
     - 0.81%
     - 2.22%, missed
     - run2
     - schematic, allpass extracted
   * - frequency after the VC search (run2_frequency)
     - 1.96 to 2.04 MHz
     - 1.995 MHz
     - 1.992 MHz
     - 2.000 MHz
     - run2
     - schematic, allpass extracted
   * - largest amplitude after kick, core, 8 MHz (kick_amplitude_8mhz)
     - at most 600 mV
     - 573 mV
     - 566 mV
     - 578 mV
     - run8
     - schematic, allpass extracted
   * - Q's mean from VCM, 8 MHz (q_mean_8mhz)
     - at most 50 mV
     - 7 mV
     - 17 mV
     - 7 mV
     - run8
     - schematic, allpass extracted
   * - largest amplitude after kick, core, 2 MHz (kick_amplitude_2mhz)
     - at most 600 mV
     - 516 mV
     - 505 mV
     - 533 mV
     - run2
     - schematic, allpass extracted
   * - Q's mean from VCM, 2 MHz (q_mean_2mhz)
     - at most 50 mV
     - 2 mV
     - 27 mV
     - 15 mV
     - run2
     - schematic, allpass extracted
   * - largest amplitude after kick and Q's mean at the tune points (tune_kick_amplitude, tune_q_mean)
     - at most 600 mV and 50 mV
     - no figure, missed
     - no figure, missed
     - no figure, missed
     - tune
     - schematic, allpass extracted
   * - high range at VC_lo (tune_high_min_tt, tune_high_min)
     - at most 4 MHz (tt), 6 MHz
     - no steady point, missed
     - no steady point, missed
     - no steady point, missed
     - tune
     - schematic, allpass extracted
   * - high range at VC = 3.0 V (tune_high_max_tt, tune_high_max)
     - at least 12 MHz (tt), 10 MHz
     - no steady point, missed
     - no steady point, missed
     - no steady point, missed
     - tune
     - schematic, allpass extracted
   * - low range at VC_lo (tune_low_min_tt, tune_low_min)
     - at most 1 MHz (tt), 1.5 MHz
     - no steady point, missed
     - no steady point, missed
     - no steady point, missed
     - tune
     - schematic, allpass extracted
   * - low range at VC = 3.0 V (tune_low_max_tt, tune_low_max)
     - at least 3 MHz (tt), 2.5 MHz
     - no steady point, missed
     - no steady point, missed
     - no steady point, missed
     - tune
     - schematic, allpass extracted
   * - amplitude in tune's windows (tune_amplitude_min, tune_amplitude_max)
     - 450 to 550 mV
     - 6 to 1317 mV, missed
     - no figure, missed
     - no figure, missed
     - tune
     - schematic, allpass extracted
   * - AGC overshoot at the tune points (tune_agc_overshoot)
     - at most 25%
     - no figure, missed
     - no figure, missed
     - no figure, missed
     - tune
     - schematic, allpass extracted
   * - EN to READY at the low end of the low range (ready_1mhz)
     - at most 20 us
     - 22.2 us, missed
     - 17.2 us
     - no figure, missed
     - tune
     - schematic, allpass extracted
   * - I/Q phase sigma, open loop, 30 samples (iq_phase_sigma)
     - at most 1 deg
     - 0.39 deg
     - 
     - 
     - phase_ac
     - schematic
   * - rectifier amplitude, 30 samples (rect_amplitude)
     - 450 to 550 mV
     - 479 to 530 mV
     - 
     - 
     - rect
     - schematic
   * - active current, VC = 3.0 V (idd_active)
     - at most 1.0 mA
     - 1.299 mA, missed
     - 
     - 
     - active
     - schematic, allpass extracted
   * - powered down, CLK running or stopped (idd_powerdown)
     - at most 2 uA
     - 
     - 
     - 1.66 uA
     - pd
     - schematic, allpass extracted, sequencer as routed cells
   * - ICFOA peaking on loop loads (icfoa_peaking)
     - at most 1 dB
     - 0.27 dB
     - 0.89 dB
     - 0.96 dB
     - stab
     - schematic
   * - bias start-up (bias_startup)
     - at most 0.3 us
     - 0.061 us
     - 0.047 us
     - 0.076 us
     - startup
     - schematic
   * - model frequency against the transistors (model_frequency)
     - at most 3%
     - 1.65%
     - 0.50%
     - 2.83%
     - model
     - model against schematic, allpass extracted
   * - sequencer bench around the model, failures (seq_bench)
     - 0
     - 0
     - 
     - 
     - seq
     - RTL and model
   * - sequencer reset, unknown outputs (seq_reset)
     - 0
     - 0
     - 
     - 
     - seq
     - RTL
   * - route violations (flow_violations)
     - 0
     - 0
     - 
     - 
     - flow
     - routed standard cells
   * - setup slack, slow corner, 5% derate (flow_setup_slack)
     - at least 0
     - 19.53 ns
     - 
     - 
     - flow
     - routed standard cells
   * - hold slack, fast corner, 5% derate (flow_hold_slack)
     - at least 0
     - 0.124 ns
     - 
     - 
     - flow
     - routed standard cells
   * - phase noise at 1 MHz from 8 MHz, stretch (phase_noise)
     - at most -100 dBc/Hz
     - -108.9 dBc/Hz
     - 
     - 
     - pn
     - Leeson estimate from .noise, schematic, allpass extracted
   * - frequency pushing, VDDA 3.0 to 3.6 V, stretch (pushing)
     - at most 1 %/V
     - 0.83 %/V
     - 1.53 %/V, missed
     - 1.01 %/V, missed
     - push
     - schematic, allpass extracted
   * - allpass I, Q driven at 500 mV and 8 MHz (allpass_amplitude)
     - 450 to 550 mV
     - 455 mV
     - 479 mV
     - 436 mV, missed
     - ap8
     - extracted
   * - latch-up tie distance, own script (latchup_ties)
     - 0
     - 0
     - 
     - 
     - rules
     - drawn allpass
   * - wide-metal spacing, own script (wide_metal_space)
     - 0
     - 0
     - 
     - 
     - rules
     - drawn allpass

Start-up and supply figures
---------------------------

The whole-circuit benches also print how the loop leaves kick and how its charge mode holds. The largest amplitude after kick and Q's mean from VCM are project rows (see Results). These are development runs of this revision, schematic with the allpass extracted.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - bench
   * - Q's mean less VCM in the first period after kick, 8 MHz
     - +14 mV
     - +9 mV
     - +1 mV
     - run8
   * - Q's mean less VCM in the first period after kick, 2 MHz
     - +56 mV
     - +97 mV
     - +52 mV
     - run2
   * - initial envelope rate after kick, 8 MHz
     - -0.07 per us
     - -0.56 per us
     - -0.45 per us
     - run8
   * - initial envelope rate after kick, 2 MHz
     - -0.05 per us
     - -0.22 per us
     - +0.13 per us
     - run2
   * - radius of I and Q just after kick, 8 MHz
     - 548 mV
     - 547 mV
     - 511 mV
     - run8

The active bench puts each block of the top netlist on its own VDDA branch (tt, VC = 3.0 V, high range, 3 to 4 us after EN, development run). The start at VC = 3.0 V still runs away, so OUTQ swings 2.24 V peak to peak there instead of 1.0 V, and the co-simulated sequencer draws no VDDD current in this bench.

.. list-table::
   :header-rows: 1

   * - block
     - measured
     - budget
   * - allpass (ICFOA+ with its W buffer)
     - 377.1 uA
     - 250 uA
   * - integrator (ICFOA- with its W buffer)
     - 492.5 uA
     - 300 uA
   * - pin buffers, OUTI and OUTQ
     - 95.0 and 100.4 uA
     - 160 uA
   * - rectifier and replica
     - 81.0 uA
     - 60 uA
   * - agc, agood and servo
     - 13.8, 21.7 and 16.9 uA
     - 30 uA
   * - bias and VCM
     - 100.9 uA
     - 30 uA
   * - total (limit 1000 uA)
     - 1299 uA
     - 850 uA

Model
-----

qosc_model is a real-number SystemVerilog model with the ports of qosc, the analog pins as real values. It contains the sequencer's RTL and the analog behaviour on a 1 ns step. Each MOS resistor has the conductance G = k Vov/(1 + theta Vov)(1 + shift (a/Vov)^2 + bend a^2) at the swing a it sees. The frequency follows 1/w0 = C/G1 + tau with the range's capacitance, and the envelope grows at w0 (L - 1)/(2 sqrt(r - 1)), with the loop gain magnitude L set by R2's conductance against R1's. The amplitude loop drives R2b's gate through an integral and a proportional path from its preset at kick, and AGOOD and QSIGN follow the circuit's windows. The model bench fits every parameter from block runs at its corner (the MOS resistors swept between VCM plus and minus the swing, the opened loop in each range at three VC, the allpass driven at 500 mV with the integrator as its load, and the rectifier with the amplitude loop), never from whole-circuit results. It then runs the model at its own VC for 8 MHz and 2 MHz and the transistors at the same settings.

.. list-table::
   :header-rows: 1

   * - corner
     - VC for 8 MHz
     - model / transistors, 8 MHz
     - VC for 2 MHz
     - model / transistors, 2 MHz
     - freq_error_pct
   * - tt
     - 2.368 V
     - 8.016 / 8.024 MHz
     - 2.487 V
     - 2.009 / 2.043 MHz
     - 1.65%
   * - ss_cold
     - 2.494 V
     - 8.039 / 8.070 MHz
     - 2.582 V
     - 2.002 / 2.012 MHz
     - 0.50%
   * - ff_hot
     - 2.390 V
     - 8.100 / 7.979 MHz
     - 2.544 V
     - 2.007 / 2.066 MHz
     - 2.83%

These are model figures against schematic, allpass extracted (model bench, development runs). The ff_hot figure meets the 3% row by 0.17%. The largest errors are at 2 MHz, where the model runs 0.5% to 2.8% under the transistors, and at 8 MHz at ff_hot, where it runs 1.5% above them. The model's amplitude does not hold at the ends of the ranges either, in line with the tuning rows.

Long records
------------

`make model-records` runs the model bench at tt, ss_cold and ff_hot and then sweeps the model over VC from 1.85 V to 3.0 V in both ranges, writing the frequency, the amplitude, the settling time and READY for each point under build/records/. The frequency plot below is drawn from those records. The records are checked against the transistors at the three points of each corner's model bench (the 8 MHz, 5 MHz and 2 MHz settings), and the model's frequency at VC = 1.85 V and 3.0 V is the model's only, since tune holds no steady transistor point there.

The model's frequency and OUTQ amplitude at the end of each record (10 us in the high range, 20 us in the low range; model, development runs of make model-records). An amplitude outside 450 to 550 mV means the model's amplitude loop did not hold that point either.

.. list-table::
   :header-rows: 1

   * - range, VC
     - tt
     - ss_cold
     - ff_hot
   * - high, 1.85 V
     - 3.46 MHz (742 mV)
     - 2.60 MHz (613 mV)
     - 3.97 MHz (563 mV)
   * - high, 2.00 V
     - 4.84 MHz (541 mV)
     - 3.88 MHz (534 mV)
     - 5.26 MHz (564 mV)
   * - high, 2.40 V
     - 8.38 MHz (541 mV)
     - 7.34 MHz (534 mV)
     - 8.32 MHz (561 mV)
   * - high, 2.80 V
     - 11.21 MHz (542 mV)
     - 10.15 MHz (543 mV)
     - 10.38 MHz (857 mV)
   * - high, 3.00 V
     - 12.22 MHz (816 mV)
     - 11.55 MHz (5 mV)
     - 12.11 MHz (0 mV)
   * - low, 1.85 V
     - fewer than three cycles in the last 4 us
     - fewer than three cycles in the last 4 us
     - 0.70 MHz (668 mV)
   * - low, 2.00 V
     - 0.95 MHz (595 mV)
     - fewer than three cycles in the last 4 us
     - 0.99 MHz (682 mV)
   * - low, 2.40 V
     - 1.85 MHz (515 mV)
     - 1.60 MHz (508 mV)
     - 1.78 MHz (519 mV)
   * - low, 2.80 V
     - 2.71 MHz (514 mV)
     - 2.54 MHz (509 mV)
     - 2.58 MHz (520 mV)
   * - low, 3.00 V
     - 3.12 MHz (514 mV)
     - 3.02 MHz (511 mV)
     - 2.97 MHz (519 mV)

Crossings
---------

Each block's shortest bench, run8 and tune ran once at the crossings outside CI (`make crossings`): ss at 100 C and 3.0 V with wcs passives (ss_hot_low), ff at 0 C and 3.6 V with bcs (ff_cold_high), ff at 100 C and 3.0 V with bcs (ff_hot_low), ss devices with bcs passives at 0 C and 3.0 V (ss_bcs) and ff devices with wcs passives at 100 C and 3.6 V (ff_wcs). stab peaks at 1.16 dB at ff_hot_low, over its 1 dB row. startup and the rectifier meet their rows at every crossing, and the open-loop I/Q phase stays within 1 degree of quadrature. run8 reaches READY within 5 us where it gives a figure, misses Q's amplitude at ff_cold_high, ff_hot_low and ss_bcs, misses THD at every crossing, runs at 8.22 MHz (ff_cold_high) and 8.17 MHz (ss_bcs), and stops oscillating at ff_wcs. At ss_hot_low the 8 MHz point lies beyond VC = 3.0 V (7.92 MHz there). tune holds no steady point at any crossing except the low range's VC = 3.0 V point at ss_bcs (3.52 MHz), and at ff_cold_high it stopped with "timestep too small". The design review's "Crossings" table gives every figure.

Open rows
---------

The rows below are not met. Each stands in the pending list with its figure from the clean-clone sign-off of this revision, and the design notes record the four cuts tried against each ("Open rows and their attempts").

.. list-table::
   :header-rows: 1

   * - rows
     - state
   * - tuning range (eight tune rows), tune_amplitude_min and _max, tune_agc_overshoot, ready_1mhz, tune_kick_amplitude, tune_q_mean
     - the starts at VC = 3.0 V still run away, and tune stops with "timestep too small" at VC = 3.0 V in the low range at tt
   * - amp_q_8mhz
     - 557 mV at tt and 607 mV at ff_hot, since the allpass keeps X1's capacitive current in its Z copy
   * - thd_8mhz, thd_2mhz
     - 5.01% at 8 MHz and 2.22% at 2 MHz at ff_hot, where Q's larger swing clips in the pin buffer
   * - agc_overshoot
     - 31.5% at ss_cold, where the envelope rings with about a 2.5 us period
   * - idd_active
     - 1.299 mA against 1.0 mA, with the start at VC = 3.0 V running away
   * - allpass_amplitude
     - 436 mV at ff_hot on the extracted allpass (455 mV tt, 479 mV ss_cold), with X1's current uncancelled

Plots
-----

The plots below were made from the previous revision's runs, with the third cut's servo and amplitude loop, and were not made again for this revision (`make plots` remakes them).

.. figure:: plots/frequency_vc.png

   Frequency against VC in both ranges: model records at tt, ss_cold and ff_hot (lines), and the transistors at the model bench's three check points of each corner (circles, schematic with the allpass extracted). make model-records, then make plots.

.. figure:: plots/envelope_8mhz.png

   OUTQ's amplitude after kick at 8 MHz, tt: the model at its own VC for 8 MHz (2.353 V) and the transistors in run8 at the VC of its search (2.361 V, schematic with the allpass extracted). make plots.

.. figure:: plots/spectrum_8mhz.png

   Harmonics of OUTI and OUTQ at 8.11 MHz over the microsecond before run8's VREF step, tt, schematic with the allpass extracted. make plots.

.. figure:: plots/allpass_layout.png

   The drawn allpass (ICFOA+, R1, the C1 and C2 banks and their switches), from build/layout/allpass.gds. make plots.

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

EN high starts the sequencer's clock at the next low phase of CLK, wherever in a period EN rises. The sequencer sets ana_en and latches RANGE, waits 16 cycles for the bias, and holds kick for 4 cycles from the 19th rising edge of CLK after EN. From ana_en on, the presets run: Q is held on its preset through Z2, R2 is held off, R1 runs so that Y1 and X1 settle on VCM, the amplitude filter is preset, and the servo is held cleared. Through the bias wait the range units of the allpass are held off and Z1 drives the servo's offset hold, which settles Z1 where the hold's current cancels the DC current of the Z copies. Kick then holds R1's gate low, shorts C1 and C2 for about 60 ns, and drives Z1 to VCM + VREF cos(phi) while Q stays at VCM + VREF sin(phi), so the loop is released on its final circle with C1 uncharged. At release R2 comes on at the filter's preset, the servo starts from zero with the hold keeping its current, and the presets let go. The amplitude loop then brings the rectified sum of I and Q to the 4/pi replica of VREF, and the PI servo holds Q's mean on VCM. READY rises once AGOOD has held for 32 cycles with at least two rising edges of QSIGN, and TIMEOUT rises if READY has not come 512 cycles after EN. EN low or RST_N low resets every flop, stops the clock through its gate and powers the analog down, and a clock that stops before EN falls still powers it down. While powered down Q, I, Z1, Z2 and the servo's preset nodes are held at VSSA, so a start does not depend on how long the macro has been off. EN or RST_N must be low while VDDA and VDDD come up.

Results
-------

Every row of the specification and of the project is listed with its limit and its figures at tt (3.3 V, 27 C), ss_cold (3.0 V, 0 C, wcs passives) and ff_hot (3.6 V, 100 C, bcs passives). A row judged at one corner has a figure there only. The figures come from the clean-clone sign-off of commit 59fe282 (`bash .ci/run`). The view names what was simulated. "Schematic, allpass extracted" means every block from its schematic with wire estimates except the allpass, which is extracted from its layout. The model's figure compares the model (Icarus, parameters fitted from block runs at the same corner) with the transistors at the model's own VC for 8 MHz and 2 MHz. A tune point counts only when both outputs stay within 450 to 550 mV through its window. run8 and run2 ramp the supplies from zero over 0.1 us and raise EN 0.1 us later, with VC at the corner's setting through 10 kOhm, VREF 0.5 V through 2 kOhm and 2 pF on OUTI and OUTQ; their late starts raise EN 20 us after the ramp, and run8's second burst raises EN again 1.5 us after a 4 us burst. Settling is the time from EN until both outputs stay within 10% of their final amplitude.

The high range's VC = 3.0 V point holds its amplitude within 450 to 550 mV at tt and ff_hot, and the low range's at ff_hot; every other tune point swings outside that window, so tune gives its frequency rows no figure there. At ss_cold the low range's VC_lo point stops oscillating, so no figure taken over every point comes there.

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
     - 3.40 us
     - 3.20 us
     - 4.32 us
     - run8
     - schematic, allpass extracted
   * - settling, 8 MHz (settle_8mhz)
     - at most 3 us
     - 1.00 us
     - 0.88 us
     - 2.27 us
     - run8
     - schematic, allpass extracted
   * - settling, 8 MHz, EN 20 us after the supplies, READY in parentheses (settle_8mhz_late)
     - at most 3 us
     - 0.87 us (3.38 us)
     - 0.88 us (3.18 us)
     - 2.27 us (4.30 us)
     - run8
     - schematic, allpass extracted
   * - settling, 8 MHz, EN again 1.5 us after a 4 us burst, READY in parentheses (settle_8mhz_second)
     - at most 3 us
     - 0.87 us (3.38 us)
     - 0.88 us (3.14 us)
     - 2.27 us (4.30 us)
     - run8
     - schematic, allpass extracted
   * - amplitude I, 8 MHz (amp_i_8mhz)
     - 450 to 550 mV
     - 470 mV
     - 475 mV
     - 472 mV
     - run8
     - schematic, allpass extracted
   * - amplitude Q, 8 MHz (amp_q_8mhz)
     - 450 to 550 mV
     - 510 mV
     - 492 mV
     - 532 mV
     - run8
     - schematic, allpass extracted
   * - I/Q phase error, 8 MHz (iq_phase_8mhz)
     - at most 3 deg
     - 0.01 deg
     - 0.93 deg
     - 0.04 deg
     - run8
     - schematic, allpass extracted
   * - THD at the pins, 8 MHz (thd_8mhz), core in parentheses
     - at most 2%
     - 1.28% (1.27%)
     - 1.13% (1.20%)
     - 1.96% (1.41%)
     - run8
     - schematic, allpass extracted
   * - AGC overshoot, 5% VREF step (agc_overshoot)
     - at most 25%
     - 13.5%
     - 21.3%
     - 3.5%
     - run8
     - schematic, allpass extracted
   * - frequency after the VC search (run8_frequency)
     - 7.84 to 8.16 MHz
     - 8.01 MHz
     - 7.97 MHz
     - 7.95 MHz
     - run8
     - schematic, allpass extracted
   * - settling, 2 MHz (settle_2mhz)
     - at most 10 us
     - 4.01 us
     - 4.01 us
     - 2.51 us
     - run2
     - schematic, allpass extracted
   * - settling, 2 MHz, EN 20 us after the supplies, READY in parentheses (settle_2mhz_late)
     - at most 10 us
     - 4.01 us (6.58 us)
     - 4.01 us (6.70 us)
     - 2.51 us (4.26 us)
     - run2
     - schematic, allpass extracted
   * - amplitude I, 2 MHz (amp_i_2mhz)
     - 450 to 550 mV
     - 464 mV
     - 461 mV
     - 467 mV
     - run2
     - schematic, allpass extracted
   * - amplitude Q, 2 MHz (amp_q_2mhz)
     - 450 to 550 mV
     - 469 mV
     - 463 mV
     - 476 mV
     - run2
     - schematic, allpass extracted
   * - THD at the pins, 2 MHz (thd_2mhz)
     - at most 2%
     - 0.92%
     - 0.70%
     - 1.30%
     - run2
     - schematic, allpass extracted
   * - frequency after the VC search (run2_frequency)
     - 1.96 to 2.04 MHz
     - 1.996 MHz
     - 1.995 MHz
     - 1.992 MHz
     - run2
     - schematic, allpass extracted
   * - largest amplitude after kick, core, 8 MHz (kick_amplitude_8mhz)
     - at most 600 mV
     - 505 mV
     - 507 mV
     - 518 mV
     - run8
     - schematic, allpass extracted
   * - Q's mean from VCM, 8 MHz (q_mean_8mhz)
     - at most 50 mV
     - 11 mV
     - 16 mV
     - 11 mV
     - run8
     - schematic, allpass extracted
   * - largest amplitude after kick, core, 2 MHz (kick_amplitude_2mhz)
     - at most 600 mV
     - 468 mV
     - 494 mV
     - 471 mV
     - run2
     - schematic, allpass extracted
   * - Q's mean from VCM, 2 MHz (q_mean_2mhz)
     - at most 50 mV
     - 9 mV
     - 10 mV
     - 15 mV
     - run2
     - schematic, allpass extracted
   * - EN to READY over 8 mismatch samples, 8 MHz (mc8_ready)
     - at most 5 us
     - 2.76 to 4.36 us
     - 2.76 to 3.88 us over 3 samples, not judged
     - 3.08 to 5.12 us over 24 samples, not judged
     - mc8
     - schematic, allpass extracted
   * - amplitude of OUTI and OUTQ over 8 mismatch samples, 8 MHz (mc8_amplitude_min, mc8_amplitude_max)
     - 450 to 550 mV
     - 449.1 to 542.9 mV, missed by sample 1 on OUTI
     - 
     - 
     - mc8
     - schematic, allpass extracted
   * - settling from EN over the mismatch samples, 8 MHz, 8 samples at tt, 3 at ss_cold and 24 at ff_hot (mc8_settle, mc8_settle_ss_cold, mc8_settle_ff_hot)
     - at most 3 us
     - 0.89 to 2.17 us
     - 1.38 to 2.03 us
     - 1.25 to 2.99 us
     - mc8
     - schematic, allpass extracted
   * - EN to READY and settling on a second burst, EN 7 ns into a high CLK phase (second_gates_ready, second_gates_settle)
     - at most 5 us and 3 us
     - 
     - 
     - 4.31 us and 2.25 us
     - second_gates
     - schematic, allpass extracted, sequencer as its routed netlist on the kit's zero-delay cell models
   * - largest amplitude after kick and Q's mean at the tune points (tune_kick_amplitude, tune_q_mean)
     - at most 600 mV and 50 mV
     - 1385 mV and 258 mV, missed
     - no figure, missed
     - 1663 mV and 293 mV, missed
     - tune
     - schematic, allpass extracted
   * - high range at VC_lo (tune_high_min_tt, tune_high_min)
     - at most 4 MHz (tt), 6 MHz
     - 3.88 MHz on 520 to 707 mV, not steady, missed
     - 3.19 MHz on 575 to 747 mV, not steady, missed
     - 4.33 MHz on 519 to 705 mV, not steady, missed
     - tune
     - schematic, allpass extracted
   * - high range at VC = 3.0 V (tune_high_max_tt, tune_high_max)
     - at least 12 MHz (tt), 10 MHz
     - 12.59 MHz on 484 to 528 mV, met
     - 11.54 MHz on 210 to 644 mV, not steady, missed
     - 11.81 MHz on 493 to 528 mV, met
     - tune
     - schematic, allpass extracted
   * - low range at VC_lo (tune_low_min_tt, tune_low_min)
     - at most 1 MHz (tt), 1.5 MHz
     - 0.65 MHz on 456 to 557 mV, not steady, missed
     - oscillation dies, missed
     - 0.76 MHz on 465 to 583 mV, not steady, missed
     - tune
     - schematic, allpass extracted
   * - low range at VC = 3.0 V (tune_low_max_tt, tune_low_max)
     - at least 3 MHz (tt), 2.5 MHz
     - 3.21 MHz on 431 to 512 mV, not steady, missed
     - 2.91 MHz on 430 to 491 mV, not steady, missed
     - 3.01 MHz on 476 to 543 mV, met
     - tune
     - schematic, allpass extracted
   * - amplitude in tune's windows (tune_amplitude_min, tune_amplitude_max)
     - 450 to 550 mV
     - 431 to 707 mV, missed
     - no figure, missed
     - 465 to 705 mV, missed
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
     - 12.6 us
     - no figure, missed
     - 9.5 us
     - tune
     - schematic, allpass extracted
   * - I/Q phase sigma, open loop, 30 samples (iq_phase_sigma)
     - at most 1 deg
     - 0.36 deg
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
     - 1.323 mA, missed
     - 
     - 
     - active
     - schematic, allpass extracted
   * - powered down, CLK running or stopped (idd_powerdown)
     - at most 2 uA
     - 
     - 
     - 1.76 uA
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
     - 2.12%
     - 0.59%
     - 2.74%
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
   * - kick on the 19th rising CLK edge after EN for 4 cycles, second burst with EN 1 to 27 ns into a CLK period, misses (seq_kick_rtl, seq_kick_gates)
     - 0
     - 0 and 0
     - 
     - 
     - seq
     - RTL, and routed netlist on the kit's zero-delay cell models
   * - route violations (flow_violations)
     - 0
     - 0
     - 
     - 
     - flow
     - routed standard cells
   * - setup slack, slow corner, 5% derate (flow_setup_slack)
     - at least 0
     - 19.51 ns
     - 
     - 
     - flow
     - routed standard cells
   * - hold slack, fast corner, 5% derate (flow_hold_slack)
     - at least 0
     - 0.114 ns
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
     - 0.91 %/V
     - 1.01 %/V, missed (stretch, gates nothing)
     - 0.90 %/V
     - push
     - schematic, allpass extracted
   * - allpass I, Q driven at 500 mV and 8 MHz (allpass_amplitude)
     - 450 to 550 mV
     - 456 mV
     - 474 mV
     - 442 mV, missed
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
     - +4 mV
     - +2 mV
     - -11 mV
     - run8
   * - Q's mean less VCM in the first period after kick, 2 MHz
     - -14 mV
     - -8 mV
     - -18 mV
     - run2
   * - initial envelope rate after kick, 8 MHz
     - -0.23 per us
     - +0.11 per us
     - -0.63 per us
     - run8
   * - initial envelope rate after kick, 2 MHz
     - -0.17 per us
     - -0.13 per us
     - +0.03 per us
     - run2
   * - radius of I and Q just after kick, 8 MHz
     - 465 mV
     - 483 mV
     - 410 mV
     - run8
   * - radius of I and Q just after kick, 2 MHz
     - 457 mV
     - 484 mV
     - 401 mV
     - run2

The active bench puts each block of the top netlist on its own VDDA branch (tt, VC = 3.0 V, high range, 3 to 4 us after EN, clean-clone sign-off of commit 59fe282, schematic with the allpass extracted). The sequencer is co-simulated RTL in this bench, so its cells draw no current; VDDD gives 0.27 uA to the level shifters.

.. list-table::
   :header-rows: 1

   * - block
     - measured
     - budget
   * - allpass (ICFOA+ with its W buffer)
     - 383.3 uA
     - 250 uA
   * - integrator (ICFOA- with its W buffer)
     - 497.2 uA
     - 300 uA
   * - pin buffers, OUTI and OUTQ
     - 97.9 and 97.7 uA
     - 160 uA
   * - rectifier and replica
     - 69.9 uA
     - 60 uA
   * - agc, agood and servo
     - 13.9, 22.7 and 39.6 uA
     - 30 uA
   * - bias and VCM
     - 100.9 uA
     - 30 uA
   * - total (limit 1000 uA)
     - 1323 uA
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
     - 2.348 V
     - 8.001 / 7.945 MHz
     - 2.477 V
     - 1.999 / 2.043 MHz
     - 2.12%
   * - ss_cold
     - 2.476 V
     - 8.038 / 7.990 MHz
     - 2.575 V
     - 2.002 / 2.013 MHz
     - 0.59%
   * - ff_hot
     - 2.363 V
     - 8.082 / 7.940 MHz
     - 2.528 V
     - 2.000 / 2.057 MHz
     - 2.74%

These are model figures against schematic, allpass extracted (model bench in the clean-clone sign-off of commit 59fe282). The largest errors are at 2 MHz, where the model runs 0.5% to 2.7% under the transistors; at 8 MHz it runs 0.6% to 1.8% above them. The fit gives the amplitude filter's preset 400 ns of each kick to settle, since the preset amplifier of this revision did not settle within the 160 ns it had before, and the clean-clone sign-off of commit 4f7402f, with the shorter kick, read 3.76%, 3.75% and 2.54%. The model's amplitude does not hold at the ends of the ranges either, in line with the tuning rows.

Long records
------------

`make model-records` runs the model bench at tt, ss_cold and ff_hot and then sweeps the model over VC from 1.85 V to 3.0 V in both ranges, writing the frequency, the amplitude, the settling time and READY for each point under build/records/. The frequency plot below is drawn from those records. The records are checked against the transistors at the three points of each corner's model bench (the 8 MHz, 5 MHz and 2 MHz settings), and the model's frequency at VC = 1.85 V and 3.0 V is the model's only, since tune holds no steady transistor point there.

The model's frequency and OUTQ amplitude at the end of each record (10 us in the high range, 20 us in the low range; model, development runs of make model-records on commit f913b9a, not run again since, though the amplitude loop and the model's fit have changed after it). An amplitude outside 450 to 550 mV means the model's amplitude loop did not hold that point either.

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

Each block's shortest bench and run8 ran once at the crossings outside CI on this revision (`signoff sim bench/crossings.toml BENCH`, development runs; run8 schematic with the allpass extracted, the block benches schematic), and tune on the previous revision only: ss at 100 C and 3.0 V with wcs passives (ss_hot_low), ff at 0 C and 3.6 V with bcs (ff_cold_high), ff at 100 C and 3.0 V with bcs (ff_hot_low), ss devices with bcs passives at 0 C and 3.0 V (ss_bcs) and ff devices with wcs passives at 100 C and 3.6 V (ff_wcs). stab peaks at 1.16 dB at ff_hot_low, over its 1 dB row. startup and the rectifier meet their rows at every crossing, and the open-loop I/Q phase stays within 1 degree of quadrature. run8 settles within 3 us, reaches READY within 5 us and keeps THD under 2% at four crossings, misses I at ss_bcs (443 mV), Q's mean at ss_hot_low (50.9 mV) and the amplitude after kick at ff_cold_high (600.7 mV), and at ss_hot_low runs at 7.95 MHz at VC = 3.0 V. At ff_wcs it fails: 8 MHz needs VC = 2.88 V, where the start runs away, and READY never rises. On the previous revision tune held no steady point at any crossing except the low range's VC = 3.0 V point at ss_bcs (3.52 MHz). The design review's "Crossings" table gives every figure.

Open rows
---------

The rows below are not met, and the circuit fails them as stated. Each stands in the pending list with its figure from the clean-clone sign-off of commit 59fe282 (the crossings' from development runs of this revision), and the design notes record the cuts tried against each ("Open rows and their attempts", "Start from power-down and the kit's mismatch").

.. list-table::
   :header-rows: 1

   * - rows
     - state
   * - tuning range (eight tune rows), tune_amplitude_min and _max, tune_agc_overshoot, ready_1mhz, tune_kick_amplitude, tune_q_mean
     - only the high range's VC = 3.0 V point (tt and ff_hot) and the low range's (ff_hot) are steady; the starts near VC = 3.0 V in the low range run away, Q runs above 550 mV at VC_lo in the high range, and at ss_cold the low range's VC_lo point stops oscillating
   * - idd_active
     - 1.323 mA against 1.0 mA (1.319 mA before the amplitude loop's last change); the ICFOAs take 881 uA of it
   * - mc8_amplitude_min
     - 449.1 mV on OUTI in one of 8 mismatch samples (the others at 451.2 mV or more), with Q about 8% above I since X1's current is uncancelled
   * - allpass_amplitude
     - 442 mV at ff_hot on the extracted allpass (456 mV tt, 474 mV ss_cold), with X1's current uncancelled
   * - ff_wcs_ready, ff_wcs_amp_i, ff_wcs_amp_q (crossings)
     - no figure: at ff_wcs 8 MHz lies at VC = 2.88 V, where the start runs away and READY never rises
   * - ss_bcs_amp_i, ss_hot_low_q_mean, ff_cold_high_kick_amplitude, ff_hot_low_peaking (crossings)
     - 442.7 mV, 50.9 mV, 600.7 mV and 1.16 dB at those crossings

Plots
-----

The plots below were made from an earlier revision's runs, with the third cut's servo and amplitude loop, and were not made again for this revision (`make plots` remakes them).

.. figure:: plots/frequency_vc.png

   Frequency against VC in both ranges: model records at tt, ss_cold and ff_hot (lines), and the transistors at the model bench's three check points of each corner (circles, schematic with the allpass extracted). make model-records, then make plots.

.. figure:: plots/envelope_8mhz.png

   OUTQ's amplitude after kick at 8 MHz, tt: the model at its own VC for 8 MHz (2.353 V) and the transistors in run8 at the VC of its search (2.361 V, schematic with the allpass extracted). make plots.

.. figure:: plots/spectrum_8mhz.png

   Harmonics of OUTI and OUTQ at 8.11 MHz over the microsecond before run8's VREF step, tt, schematic with the allpass extracted. make plots.

.. figure:: plots/allpass_layout.png

   The drawn allpass (ICFOA+, R1, the C1 and C2 banks and their switches), from build/layout/allpass.gds. make plots.

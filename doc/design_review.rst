Design review
=============

The plan was reviewed before any circuit was drawn, and again later by reading alone. The reviewers worked concrete cases through the plan and reported faults they could show. The table keeps each case, the fix that went into the design and the test or run that covers it. Results are from the runs named, all schematic. A run marked outside CI was run once by hand and is recorded here, failures included.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - failing case
     - severity
     - fix
     - covering test or run, result
   * - 1
     - A source-follower X stage has a 1.1 V to 1.6 V window at ss, 0 C, 3.0 V, so X cannot reach 0.30 V nor Y 1.30 V.
     - fatal
     - Common-source class-AB pairs on X, Z and W with a translinear quiescent loop. The X loop compares the average of X and Y, taken through matched followers, with a VCM replica (see the design notes for why the differential-difference pair was dropped).
     - stab at every corner: DC sweep of the ICFOA- with Y from 0.3 V to 1.3 V and X loaded by R2. ss_cold: Vx + Vy - 2 VCM within 5.7 mV, Iz/Ix within 7.3% (the bottom 0.2 V of the swing sets it).
   * - 2
     - Kick that presets Q to VCM + VREF and discharges only C2 leaves the loop centred 1 V above VCM.
     - serious
     - Kick shorts C1 and C2 and presets Q to VCM + VREF/sqrt(2). R2's gates are held off during kick so that the preset amplifier only drives C3.
     - run8 and run2 settle_us and q_mean_mv (mean of OUTQ over the period ending 0.5 us after kick). run8: settles in 2.1 us (tt) to 3.4 us (ss_cold), q_mean_mv 720 mV to 748 mV. run2 does not settle (open).
   * - 3
     - The sequencer's clocked flops draw 12 to 20 uA powered down, and a clock stopped before EN falls leaves the analog on.
     - serious
     - Glitch-free clock gate on the raw EN, asynchronous reset of every flop and ana_en, synchronised release.
     - pd at ff_hot with CLK running and with CLK stopped before EN falls; Icarus test of the RTL (tests). The sequencer is RTL through d_cosim and draws no VDDD current there, so the logic's share waits for the routed netlist (listed pending).
   * - 4
     - A replica fed VREF as DC settles the loop at 785 mV.
     - serious
     - The replica weighs VREF by 4/pi, built as two rectifier channels each weighted 2/pi so that their offsets match those of I and Q.
     - run8 and run2 amp_i_mv and amp_q_mv. run8: 513 mV to 535 mV at every corner. run2: 0.97 V to 1.59 V, since the low range's loop does not hold (open).
   * - 5
     - R2a at 85% leaves R2b no room at the top of the range.
     - minor
     - R2a at 75% of R1. R2b is drawn equal to R1 rather than a quarter, since the loop's losses are larger than the plan assumed.
     - tune at ss_cold (Vc = 3.0 V, high range) and run8 thd_pct at ss_cold. Open: at VC = 3.0 V the amplitude swings from 0.27 V to 1.08 V at ss_cold and 2.76% THD at 8 MHz.
   * - 6
     - AGOOD on level alone rises during kick and stays up for a loop that rails.
     - serious
     - AGOOD is a 90% to 110% window behind a two-pole filter. READY needs AGOOD held for 32 cycles and two QSIGN rising edges seen since AGOOD rose, after kick.
     - run8 with R1 opened (outside CI, see below): READY stays low, TIMEOUT at 20.48 us.
   * - 7
     - W2 drives the pin, C1 and C2, and a 100 Ohm follower lags 1.15 degrees.
     - serious
     - Matched pin buffers take the pin loads. The W2 impedance is checked into C1 and C2.
     - stab w2_zout_ohm (119 Ohm tt, 132 Ohm ss_cold, 127 Ohm ff_hot), run8 iq_phase_error_deg (1.04 deg worst), active idd_ma (1.39 mA, missed).
   * - 8
     - At ss, 100 C, 3.0 V the top of the high range falls near 9 MHz against the 10 MHz row.
     - serious, outside CI
     - None in the CI corners. The crossing is run once outside CI.
     - tune at ss, 100 C, 3.0 V: not run yet (the crossings are listed pending).
   * - 9
     - A 5% Y-to-X gain error gives 1.4% HD2.
     - serious
     - Aimed at 1%, reached 6.6% at 8 MHz (the X loop crosses at 154 MHz).
     - stab xy_err_8mhz_pct at every corner (6.4% to 7.1%), run8 and run2 thd_pct (run8 2.8% to 5.5%). Open: HD2 dominates the THD.
   * - 10
     - Cz1 scales the allpass gain, so C1/C2 = 2 leaves I 5% to 7% low.
     - serious
     - C2 = 0.62 pF for C1 = 2 pF, from Cz1 = 0.25 pF as inferred from the I/Q ratio of the schematic loop.
     - run8 and run2 amp_i_mv and amp_q_mv (see case 4).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - failing case
     - severity
     - fix
     - covering test or run, result
   * - 1
     - The tuning rows can pass on a decaying or undersized oscillation, since tune prints only frequency.
     - serious
     - tune prints the smallest and largest per-period amplitude of both outputs in each measurement window, and the project's configuration holds them to 450 mV and 550 mV.
     - tune amp_min_mv and amp_max_mv (project rows tune_amplitude_min and tune_amplitude_max).
   * - 2
     - AGOOD can chatter on the 4 f0 ripple at 1 MHz and block READY.
     - serious
     - AGOOD's input filter leaves 1.8% of a 16% ripple at 4 MHz (tt), 2.4% at ff_hot. tune reports READY at its low-range, low-Vc point.
     - tune f_low_min_ready_us (project row ready_1mhz).
   * - 3
     - READY cannot rise below 0.8 MHz, since two QSIGN edges had to fall inside a 32-cycle window.
     - serious
     - QSIGN edges are counted from the moment AGOOD rises, without a window. READY rises once AGOOD has held 32 cycles and two edges were seen.
     - Icarus test of the RTL (tests), tune f_low_min_ready_us.

Review of the first transistor cut
----------------------------------

The first transistor cut was reviewed by reading its netlists and its sign-off waveforms. The fixes below went into this revision where a fix is named. A second cut of the ICFOAs and of the amplitude loop that addresses cases 11 to 18 was built and run but not taken, because the whole circuit lost rows the first cut meets; it is described in the design notes ("Second transistor cut, not taken"). Results are from this revision's sign-off runs, with the allpass extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - failing case
     - severity
     - fix
     - covering test or run, result
   * - 11
     - The amplitude loop limit-cycles at VC = 3.0 V and in the low range, since its OTA slews on 0.25 uA tails and every start clips.
     - fatal
     - None taken. A linear loop was built in the second cut and held 8 MHz but not the range ends (design notes).
     - tune with its amplitude gate at every corner and run2, both printing R2b's gate. Open: no steady point at VC = 3.0 V or in the low range.
   * - 12
     - The amplitude loop crosses above its ripple pole and rings after a 5% VREF step.
     - serious
     - None taken (second cut: 9% to 23% overshoot at 8 MHz on the first cut's ICFOAs).
     - run8 agc_overshoot_pct and tune's project row tune_agc_overshoot at its four points. Open: 126% tt, 274% ss_cold, 62% ff_hot.
   * - 13
     - The servo's saturating pair detunes the loop, and the open-loop Vc search misses the oscillation by 7% to 16%.
     - serious
     - The Vc search now closes on the oscillation with up to three short runs from enable (design notes, "Vc search"). The servo is unchanged.
     - Project rows run8_frequency and run2_frequency. Open: 7.70 MHz tt, 6.90 MHz ss_cold, 7.67 MHz ff_hot, where the frequency does not follow VC monotonically.
   * - 14
     - R1 and R2 pinch off at the peak below VC of about 2.2 V, so the frequency and the envelope change with amplitude there.
     - serious
     - None taken in this revision.
     - tune's steady-amplitude points at VC = 1.85 V. The high range holds there at tt and ff_hot (3.24 MHz and 3.88 MHz, 459 to 541 mV); the low range does not.
   * - 15
     - THD at 8 MHz is almost all HD2, from the Y-to-X error, the cascodes and the pin buffers near slew.
     - serious
     - run8 and run2 print THD at the core nodes and at the pins with HD2 and HD3 apart. The second cut's feedforward brought the error to 2.4% to 2.9% but raised the peaking (design notes).
     - run8 thd_pct, hd2_pct, thd_core_pct. Open: 4.3% tt, 3.5% ss_cold, 6.0% ff_hot, HD2 at the core as at the pins.
   * - 16
     - The quiescent current is 1.22 mA against the 1.0 mA row.
     - serious
     - None taken; the second cut's 2.5 uA references saved about 170 uA but did not land.
     - active idd_ma at tt. Open: 1.24 mA.
   * - 17
     - The ICFOA+ Z copy carries X1's capacitive current, and extraction moves Cx1 and Cz1.
     - serious
     - The allpass is drawn with X1 and Z1 short (25 fF and 55 fF of wiring) and enters every whole-circuit run extracted. C2 stays at 0.62 pF: a 0.58 pF trial balanced I and Q at ss_cold but raised both to 560 mV and READY to 5.08 us (run8, development run). The cancellation in the ICFOA+ is in the second cut only.
     - run8 amp_i_mv and amp_q_mv on the extracted allpass, ap8 amp_i_mv.
   * - 18
     - Kick leaves a radius of 0.35 V, and the amplitude falls to 0.03 to 0.13 V before it regrows.
     - serious
     - None taken. run8 and run2 print radius_kick_mv and amp_min_after_kick_mv.
     - run8: radius 363 mV tt, 366 mV ss_cold, 336 mV ff_hot, smallest amplitude after kick 69, 31 and 116 mV.
   * - 19
     - tune's frequency rows pass on unsteady oscillations.
     - serious
     - tune prints a point's frequency only when both outputs stay within 450 to 550 mV through its window.
     - tune at every corner: the frequency rows at VC = 3.0 V and in the low range now fail with the amplitude rows.
   * - 20
     - stab loads the X loop with a resistor that is not the integrator's, and never visits the range ends.
     - minor
     - stab loads each ICFOA as the loop draws it: the ICFOA+ with R1, C1 and C2, the ICFOA- fed by W1 with R2a and R2b, both pin buffers into 2 pF, at VC = 1.85 V and 3.0 V with R2b's gate at 1.4 V and VDDA - 0.4 V, and at the loop's 8 MHz point.
     - stab icfoa_peak_db at every corner. Open: 1.55 dB tt, 1.84 dB ss_cold, 1.91 dB ff_hot (the old bench read 0.54 dB to 1.30 dB).

Runs outside CI
---------------

.. list-table::
   :header-rows: 1

   * - run
     - case
     - result
   * - make r1open (run8's whole circuit at tt with the allpass's R1 left out by a patch to a copy)
     - 6
     - READY stayed low and TIMEOUT rose 20.48 us after EN, as required.

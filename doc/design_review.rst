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
     - pd at ff_hot with CLK running and with CLK stopped before EN falls; Icarus test of the RTL (tests). pd runs the sequencer as its routed standard cells on the kit's transistors, CLK running and stopped: 1.74 uA at ff_hot (pd, development run), after the clock-gate latch was made to stay open while EN is low (design notes, "Sequencer through the flow"). The sequencer's bench around the model checks a clock stopped before EN falls (seq, failures 0).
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

The first transistor cut was reviewed by reading its netlists and its sign-off waveforms. A second cut of the ICFOAs and of the amplitude loop was built and run but not taken, because the whole circuit lost rows the first cut meets (design notes, "Second transistor cut, not taken"). The third cut, in this revision, takes the ICFOA and amplitude-loop changes named below. Results are from this revision's development runs of the sign-off benches at tt, ss_cold and ff_hot, schematic with the allpass extracted.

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
     - A linear error pair on a fifth of the sum and replica, both filter capacitors banked by range, a preset per range held until kick has fallen, and a share of R2 switched by RANGE so that R2b's gate balances mid-range in both ranges (design notes, "R2 share" and "Amplitude loop of the third cut").
     - run2 now settles at every corner (4.97, 5.48 and 6.56 us). tune still has no steady point at VC = 3.0 V or in the low range at any corner: any start above the balance grows into clipping within a few periods there. Open.
   * - 12
     - The amplitude loop crosses above its ripple pole and rings after a 5% VREF step.
     - serious
     - The filter above, with a 0.79 MOhm rppd zero resistor, 1.2 pF (4 pF low range) integrating and 0.2 pF ripple capacitors.
     - run8 agc_overshoot_pct: 6.2% tt, 38% ff_hot, and no figure at ss_cold, where Q's mean drifts down to the bottom rail after 4 us and the amplitude does not rise after the step. tune_agc_overshoot has no figure, since no tuning point is steady before its step. Open.
   * - 13
     - The servo's saturating pair detunes the loop, and the open-loop Vc search misses the oscillation by 7% to 16%.
     - serious
     - Servo on a degenerated pair of about 1.5 uS behind a 19 kHz filter, cleared during kick; the Vc search closes on the oscillation with up to three short runs from enable.
     - Project rows run8_frequency and run2_frequency, met at every corner (8.11, 8.13 and 7.98 MHz; 2.013, 2.008 and 1.983 MHz). The servo does not hold Q's mean within 50 mV: 859 to 879 mV 0.5 us after kick, and at ss_cold it drifts to 0.62 V by 7 us.
   * - 14
     - R1 and R2 pinch off at the peak below VC of about 2.2 V, so the frequency and the envelope change with amplitude there.
     - serious
     - None taken in this revision.
     - tune's steady-amplitude points at VC = 1.85 V. The high range held there in the first cut (3.24 MHz tt) and does not in this one, because Q runs 16% above I and reaches 619 to 641 mV. The low range does not hold there at any corner. Open.
   * - 15
     - THD at 8 MHz is almost all HD2, from the Y-to-X error, the cascodes and the pin buffers near slew.
     - serious
     - Wider X and Z output and cascode NMOS with a lower Z cascode gate, pin buffers at 40 uA; the Y-to-X error was not reduced (6.7% to 7.4% at the 8 MHz load), and the cascode rule cannot be met by a cascoded stack (design notes, "ICFOA peaking and current").
     - run8 thd_pct at the pins 2.15%, 1.67% and 7.73%, at the core 1.43%, 1.17% and 2.03% (tt, ss_cold, ff_hot); at ff_hot Q sits at 622 mV about an 860 mV mean and the pin buffer clips its bottom. run2 thd_pct 1.58%, 1.19% and 2.23%. Open at tt and ff_hot.
   * - 16
     - The quiescent current is 1.22 mA against the 1.0 mA row.
     - serious
     - 2.5 uA references with ratioed mirrors in both ICFOAs and the pin buffers, VCM at 5 uA.
     - active idd_ma at tt: 1.239 mA with the high range at VC = 3.0 V, where the oscillation is larger than 500 mV (1.17 mA with the first cut's amplitude loop). Open.
   * - 17
     - The ICFOA+ Z copy carries X1's capacitive current, and extraction moves Cx1 and Cz1.
     - serious
     - The allpass is drawn with X1 and Z1 short and enters every whole-circuit run extracted. The cancellation in the ICFOA+ was not taken (it needs R1, C2 and the kick resized, second cut). With the loss in place the stage's gain at its 90 degree point hardly moves with C2 (AC runs with C2 from 0.48 to 0.62 pF), so C2 stays at 0.62 pF.
     - ap8 on the extracted allpass: 480, 511 and 449 mV (tt, ss_cold, ff_hot). run8 I / Q: 504 / 561, 544 / 565 and 534 / 622 mV, so Q runs 4% to 16% above I. Open.
   * - 18
     - Kick leaves a radius of 0.35 V, and the amplitude falls to 0.03 to 0.13 V before it regrows.
     - serious
     - Q preset at VCM + 0.85 VREF, the amplitude loop's filter preset to its balance and held until kick has fallen, the rectifier's clamp gates kicked at enable.
     - run8: radius 576, 524 and 576 mV just after kick, smallest amplitude after it 437, 420 and 325 mV; settling 1.23, 4.18 and 2.63 us (the ss_cold miss is the servo drift of case 13).
   * - 19
     - tune's frequency rows pass on unsteady oscillations.
     - serious
     - tune prints a point's frequency only when both outputs stay within 450 to 550 mV through its window.
     - tune at every corner: no point is printed, so every frequency row of the tuning range fails with its amplitude.
   * - 20
     - stab loads the X loop with a resistor that is not the integrator's, and never visits the range ends.
     - minor
     - stab loads each ICFOA as the loop draws it, R2 as the third cut splits it.
     - stab icfoa_peak_db: 0.27, 0.89 and 0.96 dB, met at every corner.

Review of the third cut
-----------------------

The third cut, with its allpass extracted, was reviewed by reading its netlists and its sign-off waveforms period by period, with hand analysis and small envelope models and no simulator. This revision takes the fourth cut's servo, kick and amplitude loop. Its ICFOAs and frequency plan were built and checked on their own benches but are not taken yet (design notes, "ICFOAs and frequency plan of the fourth cut, not taken"). Results are from this revision's development runs and its clean-clone sign-off at tt, ss_cold and ff_hot, schematic with the allpass extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - failing case
     - severity
     - fix
     - covering test or run, result
   * - 21
     - The charge mode of C1 and C2 runs away after a start that overshoots, and the proportional servo leaves Q's mean 35 to 181 mV off VCM where the loop is steady.
     - fatal
     - PI servo with a zero under its crossover near f0/33 and capacitors banked by RANGE, output linear to +/-3 uA, preset at kick; a start whose amplitude stays under 600 mV.
     - Project rows q_mean_8mhz and q_mean_2mhz (at most 50 mV) and kick_amplitude_8mhz and kick_amplitude_2mhz (at most 600 mV), met at every corner (7, 17 and 6 mV; 572, 559 and 578 mV at 8 MHz). tune still runs away at VC = 3.0 V in the high range (1628 mV after kick and Q's mean 1818 mV from VCM at ff_hot, clean-clone sign-off), so tune_q_mean and tune_kick_amplitude are open.
   * - 22
     - The envelope's growth rate per volt of R2b's gate at ff_hot is about half of tt's, so a loop tuned at tt settles late there.
     - serious
     - New error pair with split tails (0.39 uS), both filter capacitors banked, the filter's preset run from enable, R2b's gate held off in the bias wait.
     - run8 settle_us 0.62, 2.14 and 2.24 us and run2 4.01, 4.52 and 3.50 us, met. run8 agc_overshoot_pct 19.0%, 31.5% (ss_cold, missed) and 7.0%. The initial envelope rate after kick is printed by run8 and run2 (env_rate_per_us).
   * - 23
     - The release with I equal to Q leaves Q's mean off VCM by the node capacitances' charge.
     - serious
     - R1 held off during kick and release on the orbit with Q at VCM + VREF sin(phi) and I at VCM + VREF cos(phi) (phi 64 and 51 degrees), the servo's integrator preset at kick.
     - run8 and run2 print Q's mean in the first period after kick (q_mean_first_mv) and the radius just after kick (548, 547 and 511 mV at 8 MHz). The release angles were estimated for the third cut's capacitances and must be set again with the X1 cancellation.
   * - 24
     - About 1165 uA of the 1239 uA active current is static.
     - serious
     - The ICFOA-'s Z copy at half size through 1:2 mirrors (40 uA) was built and is not taken yet. The larger cuts (bias distribution at 2.5 uA, shared bias voltages) need new ports in several blocks.
     - active prints each block's current (allpass 371, integrator 460, pin buffers 89 and 94, bias 101, rectifier 84 uA at tt with the third cut's loop). idd_active open.
   * - 25
     - The high range spans only 4.22 to 11.56 MHz at tt, since the ICFOAs' delay takes about a third off its top.
     - serious
     - A frequency plan with tau counted (R1 2/3 um, C2 by the ratio rule from the extracted Cz1, 2.4 pF low-range units, new R2 shares, VC_lo 1.8 V), built and not taken yet. No cheap cut of tau was found (4.81 ns at tt).
     - On the opened loop with the fourth cut's ICFOAs the high range spans 2.16 to 13.9 MHz at tt. The tuning rows stay open.
   * - 26
     - The allpass's loss grows with G1, so its I/Q balance changes across a range.
     - minor
     - Measure I/Q on the extracted allpass at VC_lo, 8 MHz and 3.0 V.
     - tune prints each point's I/Q balance at the pins (iq_balance_pct) and run8 gives I and Q at 8 MHz (I 520, Q 557 mV at tt). With the third cut's loop I ran 26% under Q at VC = 1.85 V and 12% over it at 3.0 V in the high range (tune, tt, on unsteady points).

Faults found in the fourth cut's start
---------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 26 32

   * - #
     - failing case
     - severity
     - fix
     - covering test or run, result
   * - 27
     - Under mismatch the Z copies put microamps into Z1 and the error pair's offset counts tenfold, so 5 of 8 samples stop.
     - fatal
     - Servo offset hold taken up in the bias wait, five-transistor error OTA.
     - mc8 oscillates in all 8 samples, at 444 to 548 mV.
   * - 28
     - With EN late or again, floating capacitors start the loop from leftover charge, and it settles in 5.1 to 6.2 us.
     - serious
     - Presets from enable, power-down clamps, 16-cycle bias wait.
     - run8 and run2 late and second starts, met.
   * - 29
     - Under mismatch R2b's gate is released up to 95 mV off its balance, and the amplitude loop rings for 3.5 us.
     - serious
     - Short degenerated OTA mirror, larger preset amplifier.
     - mc8 settling at tt, ss_cold and ff_hot, met.
   * - 30
     - EN rising in a high CLK phase races the clock-gate latch, whose runt clocks the reset synchroniser as it is released; kick comes a cycle early.
     - serious
     - Latch input held low through a high phase.
     - seq on the routed netlist, met.
   * - 31
     - At ff_hot a mismatch sample released 135 mV under R2b's balance settles in 3.24 us; AGOOD's filter slows the amplitude loop.
     - serious
     - Lighter AGOOD filter, more OTA gain.
     - mc8, 24 samples at ff_hot, met.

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

Crossings
---------

Each block's shortest bench and run8 ran once at the crossings outside CI (`signoff sim bench/crossings.toml BENCH`, this revision, schematic with the allpass extracted where run8 uses it; nominal devices, no mismatch samples). ss_hot_low is ss, 100 C, 3.0 V with wcs passives, ff_cold_high ff, 0 C, 3.6 V with bcs, ff_hot_low ff, 100 C, 3.0 V with bcs, ss_bcs ss, 0 C, 3.0 V with bcs passives and ff_wcs ff, 100 C, 3.6 V with wcs passives. tune ran on the previous revision's netlists (`signoff sim bench/crossings.toml tune --corner CROSSING`, one crossing at a time) and was not run again on this one. A tune point counts only when both outputs stay within 450 to 550 mV through its window, so each tune cell gives the frequency and the amplitude span that the point ran at, and says when it was not steady.

.. list-table::
   :header-rows: 1

   * - bench
     - ss_hot_low
     - ff_cold_high
     - ff_hot_low
     - ss_bcs
     - ff_wcs
   * - stab peaking (at most 1 dB)
     - 0.22 dB
     - 0.99 dB
     - 1.16 dB, missed
     - 0.84 dB
     - 0.20 dB
   * - startup (at most 0.3 us)
     - 0.059 us
     - 0.060 us
     - 0.019 us
     - 0.043 us
     - 0.114 us
   * - rect amplitude (450 to 550 mV)
     - 513 mV
     - 501 mV
     - 510 mV
     - 503 mV
     - 510 mV
   * - phase_ac, nominal I/Q phase (deg)
     - -0.96
     - 0.93
     - 0.57
     - -0.20
     - 0.66
   * - run8 READY (at most 5 us)
     - 4.76 us
     - 2.76 us
     - 4.24 us
     - 3.80 us
     - no figure
   * - run8 settle (at most 3 us)
     - 2.39 us
     - 1.89 us
     - 2.27 us
     - 1.88 us
     - no figure
   * - run8 I / Q (450 to 550 mV)
     - 500 / 493 mV
     - 458 / 539 mV
     - 469 / 522 mV
     - 443 / 519 mV, I missed
     - no figure
   * - run8 THD at the pins (at most 2%)
     - 1.80%
     - 1.77%
     - 1.55%
     - 1.74%
     - no figure
   * - run8 frequency (7.84 to 8.16 MHz)
     - 7.95 MHz at VC = 3.0 V
     - 7.95 MHz
     - 7.93 MHz
     - 7.98 MHz
     - no figure, VC = 2.88 V
   * - run8 AGC overshoot (at most 25%)
     - 20.6%
     - 8.9%
     - 9.7%
     - 9.3%
     - no figure
   * - run8 Q's mean from VCM (project, at most 50 mV)
     - 50.9 mV, missed
     - 12.5 mV
     - 6.0 mV
     - 8.2 mV
     - no figure
   * - run8 largest amplitude after kick (project, at most 600 mV)
     - 497 mV
     - 600.7 mV, missed
     - 522 mV
     - 525 mV
     - no figure
   * - tune, high range at VC = 1.85 V
     - 2.78 MHz on 495 to 645 mV, not steady
     - no figure
     - 4.52 MHz on 479 to 638 mV, not steady
     - 4.02 MHz on 446 to 646 mV, not steady
     - 3.94 MHz on 535 to 585 mV, not steady
   * - tune, high range at VC = 3.0 V
     - 7.86 MHz on 524 to 594 mV, not steady
     - no figure
     - 11.60 MHz on 232 to 1134 mV, not steady
     - 12.83 MHz on 15 to 927 mV, not steady
     - 2.77 MHz on 6 to 523 mV, not steady
   * - tune, low range at VC = 1.85 V
     - two rising crossings in the window, no figure
     - no figure
     - 0.885 MHz on 177 to 1324 mV, not steady
     - 0.672 MHz on 443 to 709 mV, not steady
     - 0.770 MHz on 353 to 757 mV, not steady
   * - tune, low range at VC = 3.0 V
     - 1.86 MHz on 282 to 989 mV, not steady
     - no figure
     - 2.98 MHz on 211 to 450 mV, not steady
     - 3.52 MHz on 483 to 524 mV, steady
     - 2.41 MHz on 44 to 1018 mV, not steady

The stab, startup, rect, phase_ac and run8 rows are from this revision (`signoff sim bench/crossings.toml BENCH`, development runs); the tune rows are from the previous revision's loop and were not run again. At ss_hot_low the Vc search reached the top of the pin range, and the loop runs at 7.95 MHz at VC = 3.0 V. At ff_wcs the search put 8 MHz at VC = 2.88 V, where the start runs away as at VC = 3.0 V in tune: the envelope passes 700 mV within 0.5 us of release, X2 clips and Q's mean climbs to about 2.5 V, so the main run had no rising crossings of OUTQ in its window and run8 gave no figure. At ff_cold_high tune stopped with "timestep too small" at 15.9 us in the low range's VC = 3.0 V run, and the bench gave no figure for any of its four points. Only the low range's VC = 3.0 V point at ss_bcs held a steady amplitude. Every other tune point at the crossings grew into clipping, swung or did not oscillate, as at the CI corners. The tune misses stand in the pending list with the same rows at the CI corners. The ff_wcs case, I at ss_bcs, Q's mean at ss_hot_low, the amplitude after kick at ff_cold_high and the peaking at ff_hot_low are rows of their own in the crossings configuration and stand in the pending list.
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

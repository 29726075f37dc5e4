Design notes
============

Each entry is a failure met while the transistor cuts were built, with its cause and the fix that went in. Figures are schematic (with the allpass extracted once it was drawn), tt unless named, from the development runs named.

X loop built as a differential-difference pair
----------------------------------------------
The first ICFOA used the planned PMOS differential-difference amplifier, one pair on X against VCM and one on Y against VCM. In a DC sweep of Y from 0.3 V to 1.3 V, X stopped following 0.15 V from VCM. Each pair sees the full 0.5 V swing and switches completely, after which the sum of the two pairs carries no information. The pairs were replaced by matched PMOS source followers on X, Y and VCM, whose sources are averaged by two 200 kOhm poly resistors with equal 96 fF MIM capacitors across them. The NMOS pair then compares the average with the VCM replica and only sees the small loop error. The sweep error fell to under 10 mV over the whole range.

X loop peaking
--------------
With Miller capacitors straight from X to the class-AB gates the Y-to-X response peaked by 19 dB. The mirror poles at 1 um and the X pole split too little. The mirrors went to 0.5 um, and each Miller capacitor got a 4 kOhm poly nulling resistor. The open loop then crossed at 154 MHz with 65 degrees of margin with X loaded by its MOS resistor and 30 fF, but stab on the loop's own loads later read 1.55 to 1.91 dB of closed-loop peaking over the three corners (the third cut's fix is under "ICFOA peaking and current").

Z copy error
------------
At L = 0.5 um the Z pair copied the X current with a 7% error once X and Z sat 0.5 V apart. Both pairs were cascoded, which brings the ratio within 1% for Y up to 1.1 V. It still reaches 7% at the bottom of the swing, where the NMOS cascode leaves saturation.

ICFOA- crossing mirror offset
-----------------------------
The crossed mirrors of the ICFOA- gave 3 uA of Z offset, since their diodes sat at a different drain voltage from their outputs. A wide-swing cascode on the diode side of each mirror cut it to 0.25 uA.

Integrator phase lead
---------------------
The Z copy of an ICFOA carries the whole output-pair current, including the current into the Miller capacitors and junctions at X. In the integrator that current is in phase with I, so Q led by 6 degrees and the loop needed almost twice R1's conductance in R2 to keep oscillating. A 150 fF MIM capacitor from Y to the crossing mirror's diode injects the opposite current. The integrator's phase from I to Q, buffer included, is now 90.2 degrees at 8 MHz. The same loss had made the loop decay with R2b at 40% of R1, so R2b was raised to R1's size.

Servo and OTA polarities
------------------------
The servo first drove Q's mean to the rail. A current into Z1 raises Q's mean, because C1 V_C1 + C2 (V_Z1 - V_Q) is the conserved quantity, and the servo inputs were swapped to match. The amplitude OTA, both preset amplifiers and the Q preset divider weights had the same kind of slip and were corrected one by one in the loop bench.

R2 share
--------
With C1/C2 above 2, the loop oscillates where the integrator's gain is 1/(a sqrt(r - 1)) with a = C2/(C2 + Cz1), which asks for G2 = G1/a before any loss, and the ICFOA+ adds the loss of X1's capacitive current on top. An open-loop AC sweep of the whole loop found unit loop gain only with far more R2 than the plan's 75% and 25% split. The first cut had R2a at 0.9 R1 with its gate at VC and R2b equal to R1, so R2b's gate balanced near VC in the high range and near its threshold in the low range, whose loss is four times smaller. At VC = 3.0 V that balance lay above VDDA - 0.4 V. Open-loop AC runs of the third cut (tt, ss_cold, ff_hot) put unit loop gain at an R2 width of 2.4 to 2.55 um at VC = 1.85 V, 1.8 um at 2.3 V and 1.2 to 1.4 um at 3.0 V in the high range, and 1.05 to 1.1 um in the low range. The netlist now has R2a 0.6/3 um with its gate at VC, R2c 0.6/6 um with its gate at VC in the high range only (held at VSSA in the low range and during kick), and R2b 0.9/3 um from the amplitude loop. R2b's gate balances at 2.35 V (tt), 2.31 V (ss_cold) and 2.46 V (ff_hot) at 8 MHz and at 2.05 V at 2 MHz (run8, run2 and forced-gate runs, development).

Amplitude loop limit cycle
--------------------------
The first amplitude loops let the oscillation grow past the rails shortly after kick. Q's clipped half-cycles moved the charge of C1 and C2, Q's mean rose to 1.5 V, and the rectifier read that offset as amplitude. The loop then starved the oscillation until the servo, at 0.25 uA, had recentred Q, and the cycle repeated every 3 us. The OTA's tails were cut to 0.25 uA, which caps its pull on R2b's gate at about 0.2 V, and the servo's tail was raised to 1 uA, which recentres Q at 0.7 V/us and adds under 3% of C2's current at f0. The filter preset was then set per range (0.95 VC in the high range, 0.75 VC in the low range), since the balance point of R2b's gate differs between the ranges. At 8 MHz, tt, the loop now settles in 2.1 us (run8, development run). At VC = 3.0 V and in the low range it still does not settle: the envelope swings between 0.1 V and 1.3 V (tune and run2, development runs, tt). This is open.

Range banks
-----------
Cz1 does not scale with the range, so four equal units per capacitor leave the low range with I 36% above Q and a frequency 28% below a quarter of the high range's. The low-range units are 1.3 pF for C1 and C3 and 0.69 pF for C2, which keeps the ratio rule for Cz1 near 0.2 pF and puts 2 MHz at VC = 2.45 V, close to the high range's 8 MHz at 2.27 V.

Kick against the integrator
---------------------------
While C1 and C2 are shorted, I equals Q, and R2 drives Z2 with a negative resistance of about -10 kOhm. The two-stage preset amplifier oscillated against it. R2a's and R2b's gates are now pulled to VSSA during kick, so Z2 only holds C3, and the Q preset is a single-stage OTA that is stable into C3 of either range.

Preset amplifier start
----------------------
The preset amplifiers were first powered by switching their PMOS bias gate. That gate, 1.5 pF of devices fed by 10 uA, took about 135 ns of the 160 ns kick to settle. Series switches now sit in the drains of the bias devices, so the current starts within a few ns.

Rectifier offset
----------------
Each rectifier side compares its pair current with a 10 uA sink. Channel-length modulation makes the PMOS tails a few percent stronger than the sinks, so every side leaks a small excess. With a one-channel replica the sum read 36% high. The replica now has two channels, which carry the same offsets, each weighted 2/pi. A 5% trim of their degeneration covers the current lost near the zero crossings. The sum equals the replica within 2.3% at tt, ss_cold and ff_hot for an amplitude of 0.5 V.

Allpass bench and VCM
---------------------
ap8 first loaded I with the integrator's ICFOA- whose Z output was tied to the bench's VCM node, which is fed through 1 kOhm. The integrator's output current then swung VCM by about 0.1 V at 8 MHz, and through the ICFOA+'s reference the stage read I 15% to 25% above the loop's. Driven with the loop's own Q waveform from a run8 run, the bench gave I/Q = 1.11 where the loop had 0.93, and 0.95 once Z2 was held by a source of its own. ap8 now loads I with the loop's integrator, its Z2 held at 0.8 V on its own source (ap8 and run8 at tt, development runs, allpass extracted).

Rectifier mismatch
------------------
With 30 fixed-seed mismatch samples the rect bench put the amplitude between 456 mV and 558 mV (sigma 23.5 mV, tt), so one sample missed the 10% window. Runs with the mismatch switched off in all devices but one group (15 seeds a group, tt, development runs) gave a sigma of 20.8 mV for the node diodes and their mirrors, 6.7 mV for the sinks and 2 to 3 mV or less for every other group. The diodes and mirrors went from 2/1 um to 4/2 um, which raised the amplitude by 3% at 8 MHz through their capacitance, and the sum channels' degeneration was shortened by 3% to bring it back. The same bench then read 485 mV to 536 mV (sigma 13.7 mV).

Rectifier bench operating point
-------------------------------
In the clean-clone sign-off run of the third cut, one of rect's 30 mismatch samples (seed 28) found no operating point: gmin and source stepping and the transient fallback all failed. rect now ramps VDDA over 0.1 us and starts its transients from zero, as the whole-circuit benches do, and measures over 3 to 4 us. All 30 samples then gave values, 479 to 530 mV (rect at tt, development run).

Operating point of the whole circuit
------------------------------------
With EN low most nodes float, and ngspice's operating point failed at 1e-3 relative tolerance. It fell back to a transient operating point that took 25 s and sometimes failed too. The whole-circuit benches now start from zero with uic, ramp both supplies over 0.1 us and raise EN afterwards, as a real power-up does.

Vc search
---------
The first search put the open loop's zero-phase point at the target with an AC run of the allpass and integrator alone. The oscillation ran 7% to 16% lower, because the servo's square-wave current into Z1 detuned the loop and the MOS resistors' average conductance over a 0.5 V swing is below the small-signal value at VCM (run8 ran at 7.50 MHz). The AC search now gives only the first guess and the slope, and up to three short runs from enable (3 us at 8 MHz, 9 us at 2 MHz) correct Vc on the oscillation itself until it lies within 0.4% of the target. At tt the first cut's circuit took two runs (7.42 MHz, then 7.99 MHz), and the main run then measured 8.07 MHz (run8, development run, schematic).

Co-simulation path
------------------
In a clean clone under a folder with capitals in its name, every command bench lost its sequencer. ngspice lower-cases the d_cosim argument, so the compiled sequencer was not found, and one tune run then hung instead of ending. The command benches now copy the compiled sequencer into their own run folder, run ngspice there and name it relatively, as signoff already does for plain decks.

Timestep too small in the low range
-----------------------------------
run2 at ss_cold stopped in its second search run with "timestep too small" at 5.47 us. The nodes that moved fastest at that instant were the latch nodes of AGOOD's low comparator, which flipped from 0 V to 0.83 V with no capacitance on them but the devices' own. Every latch and gate node of AGOOD now carries a 3 fF wire estimate, and the same deck then ran to its end (run2_search2 at ss_cold rerun by hand with the estimates, 2.4 minutes).

Power-down leakage of the drawn allpass
---------------------------------------
With the allpass extracted, pd read 3.95 uA at ff_hot (0.85 uA on the schematic). The class-AB replica gates vbn2 and vbp2 of each ICFOA and pin buffer had no power-down clamp, so after EN fell they floated down slowly, and with the extracted capacitance the ICFOA+ output pairs went on conducting for microseconds. Both gates now have clamps in every ICFOA and pin buffer, and pd reads 0.049 uA at ff_hot (pd, development run, extracted allpass).

Allpass layout
--------------
The layout script reads the allpass and ICFOA+ netlists and draws each device with the kit's generators, so these failures were met while it was made to follow the netlist.

- Magic's w is per finger and the netlist's w is the total, so split devices first came out at twice their width in LVS. The script draws w/ng.
- The cap_cmim generator stops at 30 um a side. A larger plate is drawn as equal parts of the same total area, which LVS merges.
- The unused gate pads of the generated transistors are under the Metal1 minimum area (M1.d). Both pad rows are strapped.
- A TopMetal1 tab over a plate edge left a notch under 1.64 um (TM1.a), and a TopVia1 drawn 0.60 um tall gave no cut. The tab stays inside the plate and the via is 0.62 um square.
- Magic writes rppd and rhigh without EXTBlock, and rhigh without nSD, so LVS saw no resistors. layout/resistor_marks.py adds both layers to the GDS.
- Moving a selection in Magic left the subcells behind and the extraction then hung. Switches above the channel are placed by trial, deleted and drawn again at their final height.
- The bottom node of an idle bank unit floats, so its wiring sits in series on Z1 or Y1. With the switches at the end of the row this was 43 to 54 fF a node; with each switch under its unit it is 13 to 21 fF.
- The X loop's averaging node picked up 85 fF while its pair sat far from the averaging network. The pair sits beside its followers now and the node has a quiet lane.
- On 0.5 um fingers the stripe via pads came within 0.06 um of the gate straps (M1.b, M2.b). Pad height follows the strap distance, and pads that go on to Metal3 are widened for the Metal2 minimum area.
- A crowded column pushed a capacitor's bottom-plate column past its own plate and under another plate tied to VSSA, which shorted the averaging node in LVS. Columns are searched only under their own plate.

Extracted wiring of the drawn allpass (signoff extract, capacitance only, development run): X1 25 fF, Z1 55 fF, Y1 67 fF, Q 159 fF and I 34 fF with this revision's netlists, and X1 24 fF, Z1 53 fF and Y1 71 fF with the second cut's larger ICFOA+ described below.

Second transistor cut, not taken
--------------------------------
A second cut of the ICFOAs and of the amplitude loop was built and run in this revision's development, and left out because the whole circuit lost rows that the first cut meets. It is recorded here as an attempt at the rows that stay open. Every figure is schematic, from development runs of the project's benches.

ICFOAs. The X loop got a feedforward of Y into the X pair's gates (10 kOhm rppd and 0.3 pF MIM into gn), the ICFOA+ a Y-to-Z cancellation of X1's capacitive current (rppd and 0.35 pF MIM into the Z cascode's source), and both ran on 2.5 uA references with ratioed mirrors, pin buffers at 40 uA. On stab loaded as the loop draws each ICFOA (R1, R2a and R2b at Vc = 1.85 V and 3.0 V, R2b's gate at both ends), the Y-to-X error at the 8 MHz load fell to 2.6% (tt), 2.9% (ss_cold) and 2.4% (ff_hot) and the residual Cx1 to within 9 fF, but the peaking rose to 1.43, 1.07 and 2.51 dB. Without the feedforward the peaking is 0.42 dB (tt) and 1.00 dB (ff_hot) and the error 6 to 8.6%, so the X loop's own gain at 8 MHz (a crossover near 100 to 130 MHz) is what limits both. Doubling the output pairs' current or the followers' cut the error by about a fifth and left ff_hot above 1 dB. The feedforward and the cancellation also put 0.7 pF on Y1, which costs tuning range.

Loop on the new ICFOAs. With X1's loss gone, the first cut's R1 reached only 8.4 MHz at Vc = 3.0 V with C1 = 2 pF and 0.7 pF at Y1, so R1 went to 2.4/3 um, R2a to 1.6 um, R2b to 1.1 um and C2 to 1.25 pF. The loop then ran at 7.96 MHz at Vc = 2.43 V (tt) with READY at 2.2 us, but Q sat on the bottom rail for a third of every period from the first cycle after kick. Y1's capacitance to ground, preset at Q rather than VCM, and a Z offset of 0.24 uA leave the charge mode of C1 and C2 off centre, and the servo (at most 0.375 uA behind a 10 us filter) cannot return it within the run. Amplitudes were 326 to 732 mV and THD 28% to 32% over the three corners. A stronger or faster servo made the amplitude run away while the amplitude loop reduced gain.

Amplitude loop on the first cut's ICFOAs. A linear error OTA (degenerated pair on a fifth of the rectifier taps), a filter of 0.8 MOhm rppd with both capacitors banked by RANGE, presets from VCM per range, a servo behind a 19 kHz filter and a kick that holds R1 off gave run8 overshoot of 9%, 23% and 16% (tt, ss_cold, ff_hot) and amplitudes of 458 to 500 mV, but Q's mean sat 71 to 89 mV high, READY did not rise at ff_hot, the top of the high range and the whole low range still limit-cycled, and tune had no steady point. Failures met on the way: the servo's filter started at 0 V and drifted Q by 0.28 V/us (returned to VCM and cleared at kick); R2b's gate fell from 2.33 V to 1.12 V at release through its pull-down (weak 0.5/20 um pull-downs and 23 fF of charge return from kickb); NMOS-only preset switches stopped near 2.2 V (transmission gates); the preset follower rang at 16 MHz (0.5 pF Miller capacitor); releasing with I = Q at VCM + VREF/sqrt(2) gave a radius of 0.39 V, not VREF (Q preset at VCM + 0.9 VREF).

ICFOA peaking and current
-------------------------
The third cut runs every reference inside the ICFOAs and pin buffers at 2.5 uA through ratioed mirrors, doubles the width of the X and Z output and cascode NMOS, lowers the Z cascode's gate, shrinks the averaging capacitors and makes VCM at 5 uA. stab on the loop's own loads read 0.27, 0.88 and 0.96 dB of peaking (tt, ss_cold, ff_hot) against 1.55 to 1.91 dB before, and run8's THD at the core nodes fell from 4.4% to 1.1 to 1.8%. These failures were met on the way (stab, run8 and scratch decks, development runs, schematic).

- A longer X-loop nulling resistor cut the peaking at ff_hot but made a sharp resonance near 350 MHz at ss_cold in the ICFOA+ (3.4 to 4 dB with 17 um of rppd at wcs). The ICFOA+ keeps 14 um and gets faster followers, and only the ICFOA- takes 17 um.
- Doubling the ICFOA+'s W NMOS made W1 peak at ss_cold and dragged the X loop with it. A wider floating-control NMOS restores W's current instead.
- The shared translinear replica dropped the W buffer's quiescent current from 42 to 36 uA after the NMOS doubling, which raised W2's impedance to 150 Ohm and its peaking to 1.3 dB at ff_hot. A 6 um floating-control NMOS restores it.
- The lower cascode gate cut the worst Iz/Ix error at ff_hot from 24 to 28% to 12%.
- The wider X devices added X2 capacitance, which moved the integrator's phase by 0.4 degrees and raised run8's I/Q phase error to 1.19 degrees. The Y-to-mirror capacitor went from 150 fF to 160 fF.
- A larger Miller pair in the pin buffers cured their peaking into 2 pF but raised phase_ac's sigma to 0.50 degrees. A 9.4 kOhm nulling resistor with the first cut's 8 um pair keeps 0.43 degrees.
- The headroom rule for an NMOS carrying signal current (Vds at least Vdsat + 50 mV with the node at 0.30 V) cannot be met by a cascoded stack at 75 uA (ICFOA+) to 110 uA (ICFOA-): the two devices' Vdsat alone add to 0.33 to 0.44 V. The worst margin went from -0.17 V to -0.04 V at ss_cold. Meeting the rule needs another Z-copy scheme.

Lighter W branches and a 2.5 uA VCM replica follower were tried against the active current and dropped: W2 peaked by 4.8 dB, or by 1.54 dB with a 149 Ohm output, and the follower raised the peaking at ff_hot to 1.5 dB.

Amplitude loop of the third cut
-------------------------------
The error amplifier is a degenerated PMOS pair (1 uA tails, 0.16 MOhm rppd) that reads a fifth of the sum and of the replica from equal rhigh dividers, so it stays linear over the whole start. The filter has a 0.79 MOhm rppd zero resistor and a 1.2 pF integrating capacitor (4 pF in the low range) with a 0.2 pF ripple capacitor. A PMOS-input amplifier presets the filter during kick to 3.35 VCM - 0.15 VC in the high range and 0.80 VC in the low range. The servo reads Q through a 19 kHz filter with a degenerated pair of about 1.5 uS, and is cleared to VCM during kick. These failures were met on the way (run8, run2 and scratch decks, development runs).

- kickb rose before kick fell, so the preset's pull-up switched off while the pass gates still conducted, and its class-A output dragged vf by 0.14 V and vg by 1.1 V at release. The amplifiers and the PMOS halves of the pass gates now run from a local inverter of kick, and the preset's feedback divider stays on.
- Strong pull-downs on the R2 gates overlapped the pass gates at release and crowbarred vg. They are 0.5/20 um now.
- Q sits at 1.7 to 1.8 V before kick, which charged the servo's filter and drifted Q by -0.1 V/us after release. The servo is disabled and its filter cleared during kick.
- The oscillator's own amplitude limiting makes the envelope a first-order lag, so a 2.25 pF integrating capacitor left a tail of about 5 us. It is 1.2 pF with 1.4 times the pair's transconductance.
- The low range rang at 0.14 to 0.25 MHz (10 to 20%), since the envelope at 2 MHz lags the gate by about half a period. The low range's integrating capacitor is 4 pF with the same zero resistor.
- The rectifier read 20 to 25% low for 1 to 2 us after enable while its clamp gates charged on 0.5 uA, and the loop wound up. An 80 fF capacitor from ena kicks the clamp gates.
- A servo at 5 uS was unstable against C2 (Q's mean swung by 0.4 V, and run8 at ss_cold ran at 9.35 MHz with 20% THD).
- Presets tuned for one corner miss another. R2b's balance at 8 MHz is 2.31 V (ss_cold), 2.35 V (tt) and 2.46 V (ff_hot) and does not follow VC monotonically in the high range, and any start above the balance grows into clipping within a few periods at the top of a range, after which the clipped half-cycles move Q's mean and the loop limit-cycles as in the first cut. A preset of 3.25 VCM - 0.15 VC with the sum tap 1% low kept ff_hot's Q under 550 mV but let ss_cold limit-cycle, so the netlist keeps 3.35 VCM - 0.15 VC with the tap 3% low.

Servo filter trials
-------------------
Q's mean sits 0.2 V above VCM just after kick in the high range, which fits R1's current flowing through the kick switches while C1 and C2 are shorted. Two quicker servos were tried on the main transient of run8 at ss_cold (development runs): the filter's first pole moved from 19 kHz to 75 kHz, and the same with twice the output transconductance. Both made it worse. With the faster filter the start overshot into clipping and Q's mean swung between 0.85 V and 1.43 V without settling, and with twice the transconductance it drifted to 0.55 V, so neither was taken. Holding R1 off during kick (a pass gate on its gate in the drawn allpass) is the fix that the release offset points to.

Model block runs and VCM
------------------------
The model's first block runs drove the allpass and integrator with VCM from an ideal source, and the fitted model then ran 4.8% above the whole circuit at 8 MHz (model bench, tt, development run). VCM is a node of the loop. At VC = 2.4 V and tt, taking VCM from the bias block moves the opened loop's phase at 8 MHz by +0.4 degrees, the servo adds +1.0 degree, and AGOOD's sign comparator, which hangs on VCM, about -4 degrees. The loop's phase at the fitted frequency falls from 94.9 to 92.4 degrees, about 5% in frequency. The model bench's block runs now carry the bias block, the rectifier, AGOOD and the servo on VCM. Removing the servo from the whole circuit moved the frequency from 7.63 to 7.61 MHz, so AGOOD's comparator is the largest of these terms. The Vc search's open loop (bench::loop_frequency) still takes VCM from a source, which is one reason its first guess sits 3% to 4% high.

Model conductance law
---------------------
The MOS resistors' conductance over a 0.5 V swing is 0.965 of the small-signal value at high overdrive and 1.39 of it at VC = 1.8 V, where the drain end pinches off at the peak. One (a/Vov)^2 term cannot follow both, so the model's law carries an a^2 term and a mobility term as well (G = k Vov/(1 + theta Vov) (1 + shift (a/Vov)^2 + bend a^2)). R1 sees Q's amplitude scaled by sqrt((r - 1)/r), and the loop's frequency is not proportional to G1: 1/w0 = C/G1 + tau, with tau about 4.7 ns in the high range from the ICFOAs' excess phase. With three block points per range the low range's tau fits slightly negative at ss_cold and ff_hot (-3.7 and -2.0 ns), which is a fitting artefact, not a physical delay.

Model fault
-----------
The planted fault for the model's row had to be a slip that no block run sees. The servo's filter capacitor drawn ten times too small moved model.freq_error_pct by only 0.2% at tt (1.88% to 2.05%), an AGC ripple capacitor ten times too small moved nothing, and AGOOD's sign input taken from I moved it by 1.1%. The rectifier's reference wired to VCM in the top netlist lifts the amplitude towards clipping and moves the figure to 9.4% (tt), 19.1% (ss_cold) and 9.8% (ff_hot), so that slip is the planted case (model bench on a patched copy, development runs).

Sequencer bench at time zero
----------------------------
The sequencer resets on the falling edge of EN AND RST_N. A bench that declares both low from time zero gives Icarus no edge, so every flop stays unknown. The sequencer's bench and the model's testbench start both inputs unknown and drive them low at 1 ns, as the reset test does.

Pushing window
--------------
push first measured over a window ending 4.2 us after enable and read 0.95, 1.61 and 1.23 %/V (tt, ss_cold, ff_hot). The frequency still drifts by 0.3% to 0.5% a microsecond there while the amplitude settles, so the window now ends at 5.2 us, and the figure at ss_cold, where the amplitude still swings 410 to 680 mV, is good to about 1.5 %/V only.

Sequencer through the flow
--------------------------
The stock clock-tree step buffered CLK ahead of the clock gate and added delay buffers to balance the latch, so six buffers toggled with EN low, and a pd run with the routed cells read 11.2 uA at ff_hot (development run). The flow now builds the tree from the gated clock only and leaves the ports unbuffered. With that, pd read 2.85 uA at ff_hot against the 2 uA row: 1.58 uA of leakage from the 109 cells at 1.32 V and 100 C, and 1.1 uA from the clock-gate latch, whose gate input followed the running CLK while powered down. The latch now stays open while EN is low, so nothing past the first gate toggles, and pd reads 1.74 uA at ff_hot (pd, ff_hot, schematic with the allpass extracted and the sequencer as routed cells, development run). The architecture's 0.8 uA logic budget does not hold at ff_hot on leakage alone. ngspice stopped with "timestep too small" at the first clock edge of the cells at tt and ss_cold, and a 2 ns maximum step was the one setting that let pd run. The flow's synthesis step reads the clock period only from a line "set clk_period", so an SDC that named it otherwise was synthesised for a period of zero. Area mapping split the clock gate into a NAND and an inverter and stopped the clock-tree step (CTS-0056), so it is left off.

Power-down bench run time
-------------------------
With the routed standard cells in pd, ngspice stopped with "timestep too small" at the first clock edge of the cells at tt and ss_cold with 10 ns steps, and a 2 ns maximum step was needed. pd then took about 7 minutes alone and over 10 minutes under the full sign-off, where its 10-minute time-out ended it (clean-clone run of d16ff04). The bench's time-out is 30 minutes since. The other whole-circuit decks and the model's block runs now use ngspice's KLU solver, which ran run8's main transient about 20% faster with the same waveforms within 0.05 mV (tt, development run), and a block run of the model 14% faster within 4 uV. pd keeps the default solver (below). Its clock-running window now ends at 8 us, 1.5 us after the clock restarts, instead of at 10 us. The stopped-clock window, which gives the larger figure, is unchanged, and pd still reads 1.745 uA at ff_hot (1.679 uA with the clock running, against 1.651 uA at 10 us).

Power-down bench with the clamp fault
-------------------------------------
With the routed sequencer in pd, the planted fault that leaves the ICFOA+'s replica gates floating (tests/faults/replica_clamps.patch) stopped at ff_hot with "timestep too small" at 0.4505 us, just as EN fell, so the fault gave no value and was not caught. The nodes that ngspice reported were the clock input and inner stack nodes of the standard cells (the AND cell on CLK and a NOR4 of the timeout counter). Scratch runs of the pd deck with other settings (development runs, each stopped by ngspice where a time is given):

- trapezoidal integration ran the faulted case at ff_hot to the end (16.8 uA) but stopped at 53 ns in the supply ramp at ss_cold, and with a damping factor of 0.45 it stopped at 0.35 us at tt with the fault
- gear at reltol 1e-3 with a 1 ns maximum step stopped at 0.23 us, and with 100 fF on CLK at 0.25 us (ff_hot, fault)
- gear at reltol 1e-4 stopped at 0.39 us with KLU, at 0.27 us with a 10 ns maximum step, and backward Euler (reltol 1e-3, KLU) at 0.15 us (ss_cold, fault)

Gear integration at reltol 1e-4 with the default solver and the 2 ns maximum step ran every case tried: the faulted deck to the end at tt (92.2 uA) and ss_cold (148.7 uA) and to 6 us at ff_hot, and the product deck to the end at ff_hot (1.745 uA, against 1.741 uA at reltol 1e-3) and to 1.2 us at tt and ss_cold. pd now uses it. A run at ff_hot took 374 s of processor time over 8 us (development run).

With the fourth cut's servo and amplitude loop the same setting stopped at tt without the fault, at 0.4504 us as EN fell. At reltol 1e-4, 100 Newton iterations a step (itl4) did not help at tt, a 1 TOhm shunt on every node stopped at tt and ss_cold, and trapezoidal integration stopped at 0.40 us at tt with the fault. A 1 ns maximum step ran all six cases to the end: pd reads 0.077 uA (tt), 0.047 uA (ss_cold) and 1.663 uA (ff_hot), and the fault 92.9, 147.0 and 17.5 uA (development runs on copies with and without the patch), so pd now runs on a 1 ns step. The standard cells' convergence in ngspice is fragile at every such edge, and a change anywhere in the circuit can move where it fails.

Charge mode and start of the fourth cut
---------------------------------------
The servo is a PI controller on the charge mode of C1 and C2. Q is read through a 1 MOhm rhigh and 0.15 pF filter (0.6 pF in the low range, about 1 MHz and 0.25 MHz), a degenerated pair of 0.48 uS drives a 0.86 MOhm rppd zero resistor into a 2 pF integrating capacitor (8 pF in the low range) returned to VCM, and an output pair of 5 uS drives Z1, linear from -2.9 to +3.2 uA. The loop has 2.06 uS of proportional gain and crosses near 240 kHz against C1 - C2 of 1.38 pF (about f0/33) with its zero at 92 kHz, and under 1% of C2's current reaches Z1 at 8 MHz (DC operating points at tt, development runs). Kick holds R1's gate at VSSA and releases the loop on its orbit with Q at VCM + VREF sin(phi) and I at VCM + VREF cos(phi), phi 64 degrees in the high range and 51 degrees in the low range: the allpass's own switches short C1 and C2 for the first 60 ns of kick, then Z1 is driven from the I preset while Q follows on C1. The servo's filter, integrator and zero node are preset to VCM during kick through a VCM buffer that draws 40 uA only during kick, and the output then carries +0.024 uA. The amplitude loop's error amplifier is an NMOS pair on split 1 uA tails with 0.3 MOhm rppd between its sources, reading taps a tenth of the way from the sum to the replica with a 2.2% trim towards the replica's 1.1 times node, and drives R2b's gate through a PMOS mirror (0.39 uS from the sum). Both filter capacitors follow RANGE. The filter's preset (3.31 VCM - 0.15 VC in the high range, 0.79 VC in the low range) runs from enable until kick falls, held by a latch that kick sets and EN clears, and R2b's gate is held at VSSA through the bias wait.

These failures were met on the way (run8, run2 and scratch decks, development runs, schematic with the allpass extracted):

- VCM fell from 0.79 V to 0.26 V at the start of kick, since four 100 kOhm preset taps and the servo's capacitors loaded the bias block's 90 kOhm VCM source. A VCM buffer runs during kick.
- The RC delay that splits kick into its two phases ran longer than the whole 160 ns kick at ss_cold (0.5 MOhm with 0.26 pF), so Z1 was never driven and the loop left kick with I equal to Q at a 0.7 V radius, overshooting to 760 mV. The delay's resistor is 0.28 MOhm.
- The preset amplifiers' 0.6 MOhm feedback crept, and Q reached 1.19 V of its 1.25 V target by the end of kick. The feedback is about 150 kOhm, with the gains trimmed within 2 mV at DC.
- A 20 uA VCM buffer settled slowly into the servo's capacitors, and switching its tail put about 40 mV on VCM. It runs at 40 uA with a 16 um pair and keeps a 1 uA tail on.
- The third cut's typical Z offset (+0.22 uA) as the servo's preset pushed Q's mean up at every corner, and -0.095 uA pulled it down at tt and ss_cold, since that figure held the old servo's own offset. The preset sits near zero, and the proportional gain went up to 2 uS, the most that the filter and leakage rules allow with C2 at 0.62 pF.
- At 2 MHz the presets had not settled at the end of kick (Q at 0.98 V), and the amplitude grew to 1.2 V at ss_cold, because the 8 pF integrating capacitor charged through the VCM buffer and the 4.8 pF filter preset was still moving. The integrating capacitor returns to VCM, and the filter's preset runs from enable.
- With the preset running from enable, the loop clipped during the bias wait, since R2b's gate sat at its preset. R2b's gate is held low until kick.
- A hold derived from "preset and not kick" pulsed as kick fell and pulled R2b's gate down by 0.75 V at release. The hold comes from the latch instead.
- ap8 lost its 90 degree crossing with the PI servo, whose integrator started at zero in a bench that never kicks. ap8 holds the servo in its preset for its first 0.3 us.

The servo was first drawn as a wrapper subcircuit beside the block for ap8, and pd then failed with "unknown subckt", since a plain deck gets only the subcircuit named by its cell. The benches instantiate the block itself now.

ICFOAs and frequency plan of the fourth cut, not taken
------------------------------------------------------
The fourth cut also reworked the ICFOAs and the frequency plan. Both parts were built and checked on their own benches, and neither is in this revision, because the whole circuit with them lost rows that this revision meets: with the third cut's amplitude loop, run8 limit-cycled at tt (Q's mean 1.34 V from VCM) and raised no READY at ff_hot, and with the fourth cut's amplitude loop and servo as well (before its presets were set for the new sizes) run8 at tt found no oscillation in a search run and read I at 550 and 568 mV at ss_cold and ff_hot (development runs, schematic with the allpass extracted). The presets of the amplitude loop and the release angle of the kick must be set again for these sizes.

The fourth cut was built against the review's cases 21 to 26 (design review, "Review of the third cut") in three parts, each checked on its own benches, then put together and run whole (development runs, schematic with the allpass extracted unless named).

ICFOAs. The ICFOA+ cancels X1's capacitive current in its Z copy with two 190 fF MIM capacitors from Y to the sources of the Z cascodes, one on each half of the pair. Sized on the schematic, the cancellation left +33 fF on the extracted stage, so it was sized again on the extracted allpass, where the residual at 8 MHz is +1.3 fF (tt), -5.4 fF (ss_cold) and +6.9 fF (ff_hot) (scratch AC deck with Y1 driven and R1's current taken apart). The ICFOA- copies X2's current at half size through 1:2 crossing mirrors, which saves 40 uA (437 to 397 uA static at tt), and its Y-to-mirror capacitor went from 160 fF to 75 fF to keep the integrator's phase at 8 MHz (-91.35 degrees against -91.32). The cancellation on Y1 loads Q through C1, and W2 then peaked by 1.79 dB at ff_hot and the ICFOA-'s X loop by 1.65 dB at ss_cold near 400 MHz. The W nulling resistor went from 20 um to 34 um and the X one from 17 um to 15.5 um, and stab reads 0.50, 0.37 and 0.85 dB. These were tried and not taken: larger Miller capacitors on W2 (169 Ohm output), 1:4 mirrors in the ICFOA- (1.3 degrees more lag and a larger Z offset), half the ICFOA-'s gain stage (Y-to-X error 12.8% to 14.3%), half of W2's class-AB branch (195 to 229 Ohm, 1.09 dB at ss_cold), another cascode gate in the ICFOA- (Iz/Ix error worse), and pin buffers at 20 uA, which saved 38 uA and kept phase_ac at 0.43 degrees but made pd stop with "timestep too small" on a sequencer node at ff_hot. The Z cascode still leaves saturation at the bottom of the swing (63 to 151 mV under its saturation voltage at 0.30 V), and doubling the bottom devices with cascodes 1.5 times wider left the two saturation voltages at 0.32 V at ff_hot. The ICFOAs' delay reads 4.81 ns (tt), 5.25 ns (ss_cold) and 4.90 ns (ff_hot) from a two-point fit of 1/w0 against C1/(2 G1) at VC = 2.7 V and 3.0 V, against 4.37 and 4.84 ns for the third cut. It is set mostly by the X loops' tracking lag, and no cheap cut was found.

Frequency plan. With X1's current cancelled the third cut's R1 reached only 8.7 MHz at VC = 3.0 V on the opened loop, so R1 is 2/3 um, C2 is 0.817 pF by r = 1 + (1 + Cz1/C2)^2/(1 - Cx1/C2) with the extracted Cz1 of 160 fF and a 10 fF residual, the low range's C1 units are 2.4 pF (C1 9.22 pF, C2 4.47 pF with Cz1 125 fF), R2a is 0.8/3 um, R2c 0.3/7 um, R2b 0.6/3 um, the low range's C3 is 5.5 pF, and VC_lo is 1.8 V. Four equal 2 pF low-range units put 2 MHz at VC = 2.24 V (tt), inside the pinch-off margin. R2c in the high range pointed the wrong way once Cx1 was cancelled, and no size of it held R2b's gate between its margin and 2.6 V. The opened loop ran 8% to 10% above the whole circuit at 8 MHz and 1.5% to 4.5% at 2 MHz, and the whole circuit needed about 6% more R2 than the opened loop (R2b's gate sat at 2.76 V at ss_cold at the top of the low range before R2a went from 0.75 um to 0.8 um). On the opened loop at tt the high range spans 2.16 to 13.9 MHz and the low range 0.50 to 3.93 MHz between VC = 1.8 V and 3.0 V. R2b's 0.1 V pinch-off margin at the 2 MHz point is missed at every corner (about -0.02, -0.01 and +0.06 V), which needs R2c switched into the low range instead.

With both parts, the allpass's own row is met at every corner on the extracted stage (ap8 529.5, 544.7 and 514.4 mV at tt, ss_cold and ff_hot, signoff run signoff/allpass.toml on the merged netlists, development run), against 480, 511 and 448.5 mV with the third cut's ICFOA+ and sizes, and the allpass grows from 75,110 um2 to 83,362 um2.

Start from power-down and the kit's mismatch
---------------------------------------------
The fourth cut settled within its rows only when EN rose 0.1 us after the supplies, and only without mismatch. With EN 20 us after the supplies run8's start settled in 5.14 us (tt) and 5.59 us (ff_hot), with a second EN 1.5 us after a 4 us burst in 6.22 us (tt), and at ss_cold neither settled within the record. Over 8 fixed-seed mismatch samples at tt (mc8) the oscillation stopped in 5, and the other 3 settled at 562 to 735 mV, 2 of them with AGOOD low (run8, run2 and mc8 on the fourth cut, development runs, schematic with the allpass extracted). Three causes were found.

- With EN low, C1, C2, C3, Q, I and the servo's capacitors floated, so the charge at EN depended on how long the macro had been off. From a leaked state Q swung to 2.7 V in the bias wait, and the servo's integrating capacitor, returned to VCM, gave its charge to the 90 kOhm VCM source when kick preset it, which pulled VCM and every preset that follows it down.
- The Z copies' mismatch puts a DC current into Z1 that the servo must cancel. The ICFOA+ alone gave a sigma of 2.3 uA and up to 4.8 uA over 16 seeds (Y held only through R1, Z held at 0.8 V, tt), from the X and Z output pairs at 0.47 and 0.33 uA per mV of their threshold, against a servo output linear to +/-3 uA and 2 uS of proportional gain. Q's mean left VCM by about the offset over that gain, up to a volt, within a microsecond of release, and the Z copy then ran away at the bottom of the swing.
- The amplitude loop's error amplifier reads a tenth of the error, so 1 mV at its pair moves the sum's balance by 10 mV. Its split 0.4/2 um tails moved the balance by 13 mV per mV of threshold and its 4/2 um mirror by 27 mV, and over 16 seeds the balance moved by about 150 mV a sigma, 9% of the amplitude (the agc alone with the sum swept).

The fix (whole-circuit decks at VC = 2.365 V from run8's start unless named, schematic with the allpass extracted, development runs):

- The servo has an offset hold: a 10 uA degenerated pair into its output mirrors, 30 uS into Z1, whose input holds on 0.3 pF against the VCM buffer. In the bias wait the range units are held off and Z1 drives that input through an NMOS switch with a half-size dummy, so the stage settles Z1 where its current cancels the offset in about 50 ns, and the hold keeps that current after release. The PI stage then takes only what the signal adds.
- The presets run from enable instead of from kick. Q is held through Z2, R1 runs so that Y1 and X1 settle on VCM, R2 stays off until release, and the servo stays cleared until release with its integrating capacitor shorted to VCM, so its charge never reaches VCM. Q, I, Z1, Z2 and the VCM buffer's output are clamped to VSSA while powered down, so every enable starts from the same state.
- The bias wait is 16 cycles instead of 8, and the enable edge kicks VCM, the PTAT mirror's gate and the preset amplifiers' bias line close to their levels, so VCM has settled before the hold lets go.
- The error amplifier is the five-transistor OTA with one 2 uA tail and 0.3 MOhm between the sources, a 10/5 um pair and an 8/12 um mirror. Over 24 seeds its balance moves by 23 mV a sigma (agc alone). The reference tap lies 3.8% of the way from VREF's replica to its 0.9 tap, which puts the mean of I and Q near 500 mV at 8 MHz, and the filter's preset is 3.41 VCM - 0.15 VC (0.82 VC in the low range), at the new balance of R2b's gate.

These failures were met on the way:

- The hold first read against VCM and returned to VSSA, and VCM still moved in the bias wait, so the hold took the wrong current and Q's mean ran 0.3 V off after release. Returned to VCM, the hold's own swing pulled VCM down. It reads against the VCM buffer now.
- The preset amplifiers' bias line carried about 2.7 pF of gate and settled in 0.3 us on 10 uA, so Q's preset rang through most of the bias wait. Those devices are 1 um long now, and the enable edge kicks the line.
- VCM took 0.25 us to settle after enable, and the hold followed it through Z1's capacitance to ground, about 0.4 uA at the end of an 8-cycle wait in a second burst at ss_cold. With the kicks and 12 cycles the second burst at ss_cold still settled in 2.75 us, at the row's edge, so the wait is 16 cycles.
- With R2 held off from enable, R2b's gate joined vg only at release and took about 30 fC from the filter node, which dropped vg by 0.25 V, and the envelope fell to 0.26 V before the loop regrew. R2 on for the second phase of kick raised Q's preset by 0.1 V through the preset amplifier's output impedance, since it sinks R2's current, and released the loop at about 600 mV. R2 stays off to release, and a 13.5 fF capacitor from the release edge returns the charge of R2b's gate to vg.
- R2 in the whole bias wait made Q's preset ring against R2's negative resistance, and R2b alone in the wait moved the acquired offset by about 0.3 uA, so Q's mean drifted 0.15 V after release.
- The preset amplifiers' tails kicked VCM by 28 mV at release through their gate charge, and the filter's preset followed VCM into vg. The filter preset's VCM tap opens at release and the tails drop about 20 ns later.
- The servo's output mirrors first ran 1 um long to keep Z1's capacitance down, and their output conductance raised R2b's balance by 35 mV. They are 4 um long with a PMOS cascode on Z1.
- The second burst first started from what the first left (I at 1.2 V, Q at 0.9 V) and rang, settling in 5.14 us at ss_cold, until the power-down clamps went in.

Over 8 mismatch samples at tt every sample now oscillates with READY in 2.64 to 4.00 us and Q's mean within 22 mV of VCM, but the amplitude spans 444.2 to 547.7 mV (mc8, clean-clone sign-off of this revision). Q runs about 8% above I at 8 MHz, since the allpass's X1 current is uncancelled, and the rectifier's own mismatch spreads the amplitude by 14.5 mV a sigma (rect, 30 samples), so no centre of the reference tap holds both outputs of every sample. Three centres were tried, each on the netlist of its run and so on its own draw of the samples, with the reference tap 1.8% (449 to 535 mV), 0.9% (476 to 572 mV) and 3.8% (444 to 548 mV) of the way to the replica's 0.9 tap. mc8_amplitude_min stays open until the X1 cancellation is taken.

At the ff_wcs crossing (ff devices, wcs passives, 100 C, 3.6 V, no mismatch) run8's search puts 8 MHz at VC = 2.880 V, near the top of the range, and there the start runs away as at VC = 3.0 V in tune. The envelope passes 700 mV within 0.5 us of release, X2 clips at the bottom once I passes 1.5 V, the integrator's Z output reaches VDDA and Q's mean climbs to about 2.5 V, so READY never rises (crossings run8, development run of this revision). Three presets of R2b's gate were tried there, each keeping 2.38 V at VC = 2.352 V (whole circuit at VC = 2.88 V with EN at 0.2 us, development runs, schematic with the allpass extracted):

- 3.41 VCM - 0.15 VC, this revision's, 2.25 V at release: the envelope reached 650 mV 0.2 us after release and Q's mean ran off 0.4 us after release.
- 4.15 VCM - 0.4 VC, 2.12 V at release: 690 mV 0.4 us after release, 1.2 V at 0.6 us, and the same runaway.
- 4.74 VCM - 0.6 VC, 2.01 V at release: the envelope fell to 368 mV, then grew again while R2b's gate moved by only 0.1 V a microsecond, and ran away 2.4 us after release. At tt with VC = 3.0 V the same preset let the envelope fall to 41 mV before it overshot and ran away.

Near VC = 3.0 V a tenth of a volt on R2b's gate swings the envelope from decay to fast growth, and the amplitude loop cannot follow, so the preset alone cannot place the start. The ff_wcs rows stay open with the tuning rows, and this revision keeps its own preset.

Amplitude loop after a release off balance
------------------------------------------
Over the kit's mismatch the amplitude loop rang after release. Read as run8 reads it, mc8's settling ran from 0.95 us to 3.50 us at tt, and in sample 8 the envelope of OUTQ went from 615 mV to 443 mV and back to 515 mV with a period near 3 us (signoff sim mc8, 8 samples, tt, development runs, schematic with the allpass extracted). Two causes were found.

- R2b's gate is released at the filter's preset, 3.41 VCM - 0.15 VC. The preset carries 3.4 times VCM's own mismatch and 3.3 times its amplifier's offset, while the balance moves by about 20 mV a sigma with no tie to VCM. Over the 8 tt samples the release lay from 40 mV under to 95 mV over the balance (sample 5: VCM 11.7 mV high, amplifier offset 12.4 mV).
- The loop had too little phase margin for such a start. Driven with a step of the sum, the error OTA alone reached its new current with an 80 ns time constant, from its 8/12 um PMOS mirror, and that pole and the ripple pole (0.11 us with the wiring) took about 30 degrees at the loop's crossing near 0.45 MHz (the agc with the sum stepped, its output held, tt, development runs).

Attempts on tt sample 8 (release 40 mV over the balance), each keeping the number of devices so that the run keeps its draw of the mismatch (whole circuit, 6.2 us, development runs):

- Twice the integrating capacitor (2.4 pF) settled in 2.25 us, but sample 5 then kept a slow tail at 565 mV 5.5 us after EN, and mc8's largest amplitude rose to 572.5 mV against its 550 mV row.
- Twice the OTA's degeneration gave 2.87 us, half of it 4.00 us, half the ripple capacitor 3.12 us, and 1.5 times the zero resistor with twice the integrating capacitor 2.25 us, with the same ringing.
- The preset amplifier at four times its gate area (16/2 um pair, 8/2 um mirror) gave 3.31 us, and with an 8/6 um OTA mirror 2.12 us.

The preset amplifier keeps the larger devices, and the OTA's mirror is 4/4 um on 200 kOhm rppd source resistors, whose pole lies near 10 MHz and whose own mismatch counts for less than the long mirror's did. A release 60 mV over the balance now overshoots once and settles without ringing. mc8 reads 0.89 to 2.30 us at tt over 8 samples, and 1.12 to 2.12 us at ss_cold and 1.25 to 2.75 us at ff_hot over 3 (development runs). At ff_hot sample 1 the release lay 140 mV under the balance and the envelope fell to 300 mV before it recovered. These samples are drawn on this netlist, so they are not the samples of the failing runs above. With this change the model bench's model_frequency rose from 2.39% to 3.76% at tt (3.75% at ss_cold, 2.54% at ff_hot, clean-clone sign-off of commit 4f7402f). The bench's fit reads the amplitude filter's preset 155 ns into each of two 160 ns kicks, and the larger preset amplifier has not settled there (R2b's gate still slewing and ringing at the second kick in the low range, tt), so the fitted presets (3.81 V - 0.60 VC in the low range against 1.01 V + 0.44 VC before) start the model elsewhere and it runs at 1.973 MHz where the transistors run at 2.050 MHz, as before. The fit's kicks are now 400 ns long, with the preset read 5 ns before each ends and the second kick at 0.9 us, and the model bench reads 2.50%, 1.21% and 2.73%, and 9.75% at tt with the planted rectifier fault (development runs); model/params_tt.txt was regenerated from the tt run.

Sequencer's clock gate on a second burst
----------------------------------------
The clock-gate latch was open whenever CLK and EN were not both high and took EN itself as its input. With EN rising during a high phase of CLK, EN reached the latch's input as the latch closed, and in the routed cells the input won: the latch passed EN at once, and the rest of the high phase reached the reset synchroniser as its clear let go, 0.29 ns before the edge at ff_hot (the sequencer's cells alone in ngspice, development runs). On the routed netlist with the kit's zero-delay cell models, kick then came on the 18th rising edge of CLK after EN instead of the 19th for EN 1 to 19 ns into the high phase (seq). In the whole circuit with that netlist co-simulated, the second burst's kick came 714 ns after EN instead of 754 ns, and READY (4.35 us) and settling (2.37 us) still met their rows at ff_hot (second_gates). A transistor-level run of the whole circuit with the routed cells stopped with "timestep too small" at 3.85 us after 69 minutes (reltol 1e-4) and at 0.87 us with KLU at reltol 1e-3, so a runt kick or a lost READY in that case was neither seen nor ruled out at transistor level.

The latch's input is now (EN and not CLK) or (EN and the latch's own output). Through a high phase it stays low until the latch has passed EN, so a rising EN waits for the next low phase, and with EN high and the latch closed it does not change at the rising edge. The flow leaves the paths from CLK and from the latch's output to its input untimed. The same bench then puts kick on the 19th edge for 4 cycles at every phase. The routed cells alone in ngspice, with EN 7 ns into a high phase at ff_hot and at tt, pass EN at the next fall of CLK, 13 ns later, with no runt, and kick rises 753 ns after EN, on the 19th edge. The worst setup slack at the slow corner is 19.5 ns and the worst hold slack at the fast corner 0.114 ns (make flow, development run). These were met on the way:

- A standard clock gate, whose latch is open only while CLK is low, also removes the race, but toggles the latch while powered down, which had cost 1.1 uA at ff_hot.
- Written as EN and (not CLK or the latch's output), the input was built from a NAND of CLK and the output, which toggles with a running clock while EN is low, and pd read 2.41 uA at ff_hot against its 2 uA row (1.75 uA with the clock stopped). The term EN and not CLK is now a module of its own that synthesis keeps, a NOR that EN holds low while powered down, and pd reads 1.76 uA at ff_hot (development run).

Amplitude loop at ff_hot after a release far under the balance
--------------------------------------------------------------
At ff_hot the filter's preset lies under R2b's balance even on the nominal circuit (2.37 V against 2.446 V), and the kit's mismatch spreads the release by about 52 mV a sigma. Over 24 fixed-seed samples at ff_hot the release lay from 156 mV under to 38 mV over the balance (release_offset_mv), and seeds 18 and 19 (96 and 135 mV under) settled in 3.03 and 3.24 us, with READY at 5.08 and 5.16 us (mc8: seeds 1 to 8 from `signoff sim mc8 --corner ff_hot --samples 8`, seeds 9 to 24 from development runs of the same deck with the seed set as signoff sets it; schematic with the allpass extracted). After a low release the envelope fell to about half of its final value while the loop filter's integrating node climbed at about 0.07 V/us; a release over the balance settled as slowly (2.69 us for 31 mV over). The loop has much less gain at ff_hot than at tt and ss_cold, where more gain made it ring.

The attempts below are development runs of mc8's deck on ff_hot seeds 19 and 22 (135 and 156 mV under), tt seed 8 (on the balance, 0.89 us before) and ss_cold seed 3 (88 mV over), and of run8's deck for its 5% VREF step (agc_overshoot, at most 25%), schematic with the allpass extracted; figures are settling times from EN unless named:

- The OTA's degeneration at a quarter (75 kOhm, about 2.2 times the gain): 2.24 and 1.81 us at ff_hot, 2.55 us at tt. Over mc8's samples ff_hot read 0.93 to 2.33 us (24), but tt sample 8 still rang 5 us after EN with its amplitude at 439.3 mV, and ss_cold sample 3 settled in 3.05 us after reaching 743 mV.
- At an eighth (37.5 kOhm): 1.99 and 1.69 us, 3.81 us at tt. At a quarter with half the ripple capacitor: 2.11 and 1.81 us, 2.42 us at tt; with 1.5 times the integrating capacitor instead, 2.24 us (seed 19) and 2.54 us at tt.
- At half (150 kOhm): 2.49 and 2.17 us, 1.91 us at tt with the amplitude at 442.5 mV in mc8's window, and 3.43 us at ss_cold.
- Half or two thirds of the integrating capacitor, or half the zero resistor with half or a quarter of the degeneration: 3.60 to 3.98 us for seed 19, where the integral path outran the proportional one.

Runs that also saved the rectifier's outputs showed what limits the gain: the sum followed the envelope 180 ns late at tt (fitted over tt seed 8 with the quarter degeneration) and 220 ns late at ff_hot (seed 19, as before), and the replica's output moved with it. The sum is a 260 kOhm node, a PMOS mirror into its ten load units, and AGOOD's first ripple-filter section, 100 kOhm into 0.94 pF, hung on it, which put a pole near 0.6 MHz into the amplitude loop, close to where it crosses at tt. These were met on the way to lighter sections:

- The first section at 1 MOhm and 94 fF with the second at 2 MOhm and 30 fF: 2.11 and 1.81 us at ff_hot and 1.65 us at ss_cold, with the quarter degeneration, but READY rose only 4.36 to 5.44 us after EN (not looked into further). With the second section as before, READY came 3.32 to 4.64 us after EN.
- The first section at 500 kOhm and 0.19 pF with the quarter degeneration: 2.11 and 1.93 us at ff_hot, 0.89 us at tt, 1.65 us at ss_cold, and mc8 read 1.15 to 2.11 us at ff_hot (24), 0.89 to 1.68 us at tt and 1.13 to 1.65 us at ss_cold, but run8's VREF step overshot by 51.8% at tt and 74.2% at ss_cold (11.1% at ff_hot): the large-signal starts were damped where the small-signal loop was not.
- With that section, the degeneration at 0.3 MOhm as before: 3.23 and 2.90 us at ff_hot, and the VREF step 12.4% at ss_cold; at 260 kOhm, 3.11 us (seed 19) and 16.5%; at 200 kOhm, 2.74 us and 28.1%; at 180 kOhm, 2.74 us and 33.9%; at 220 kOhm with 0.7 times the ripple capacitor, 2.86 us and 24.6%. At 220 kOhm alone mc8 read 1.15 to 2.86 us at ff_hot (24), 0.89 to 2.05 us at tt and 1.38 to 2.03 us at ss_cold, but run8's VREF step overshot by 25.65% at ss_cold (`signoff sim` of mc8 and run8, development runs), where the same deck at the previous search's VC had read 22.7%.
- A lighter AGOOD filter still (1 MOhm and 94 fF, then 800 kOhm and 75 fF) gave the same figures within 0.1 us and 1%, so the lag that remains is not AGOOD's.

AGOOD's first section is now 500 kOhm into 0.19 pF, its second as before, and the OTA's degeneration is 0.25 MOhm (about 1.15 times the gain), the most gain that keeps the VREF step within its row at ss_cold with some margin (19.4% on run8's deck at 240 kOhm). The sum then follows the envelope about 130 ns late at tt (fitted with the quarter degeneration). In the clean-clone sign-off of commit 59fe282 mc8 reads 1.25 to 2.99 us at ff_hot over 24 samples released from 159 mV under to 39 mV over the balance (seed 19, 134 mV under, meets its row by 15 ns; seeds 22 and 24, 159 and 154 mV under, settle in 2.65 and 2.66 us), 0.89 to 2.17 us at tt and 1.38 to 2.03 us at ss_cold; run8's VREF step overshoots by 13.5%, 21.3% and 3.5% (tt, ss_cold, ff_hot), and the smallest amplitude at tt is 449.1 mV (sample 1, OUTI) against 447.6 mV before. READY at ff_hot, not a row there, comes 3.08 to 5.12 us after EN over the 24 samples. idd_active reads 1.323 mA against 1.319 mA before, 4 uA more in the ICFOAs, pin buffers and rectifier. The loop still has far less gain at ff_hot than at ss_cold (the VREF step overshot by 11.1% against 74.2% with the quarter degeneration), and this circuit does not correct that.

Open rows and their attempts
----------------------------
Four cuts have been built against the rows below. The first cut is this design's first transistor circuit, the second cut was built and not taken (its section above), the third cut is the previous revision, and this revision takes the fourth cut's servo, kick and amplitude loop but not its ICFOAs and frequency plan (sections above). Each figure names its cut and is from the sign-off benches (run8, run2, tune, active, ap8) at tt, ss_cold and ff_hot, schematic with the allpass extracted, except where the second cut's figures were read on the schematic alone.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - rows
     - first cut
     - second cut
     - third cut
     - fourth cut
   * - tuning range (tune_*), tune_amplitude_min and _max, tune_agc_overshoot, ready_1mhz
     - OTA on 0.25 uA tails, presets per range: limit cycles at VC = 3.0 V and in the low range; the high range held at VC = 1.85 V (3.24, 2.28 and 3.88 MHz, 459 to 541 mV)
     - linear loop with banked filter and slow servo: 8 MHz held, no steady tune point
     - R2 share switched by RANGE, linear pair, presets held until kick falls: run2 settles at every corner, but starts above the balance at VC = 3.0 V and at VC = 1.85 V in the low range still grow into clipping, and the high range's VC = 1.85 V point is lost to Q running 16% above I
     - PI servo, release on the orbit and new amplitude loop: the low range's VC = 3.0 V point held at ss_cold (2.83 MHz) and READY came at the low end of the low range in 13.4 and 12.6 us (tt, ff_hot), but the starts at VC = 3.0 V in the high range still run away and Q reaches 707 to 740 mV at VC = 1.85 V (clean-clone sign-off; a development run at tt had stopped with "timestep too small" in the low range); the new sizes with the third cut's loop held only the low range's VC = 3.0 V point (3.92 MHz on 468 to 491 mV, tt)
   * - settle_8mhz
     - 2.60, 4.06 and 2.74 us
     - not measured apart
     - 1.23, 4.18 and 2.63 us; at ss_cold Q's mean drifts to the bottom rail
     - 0.62, 2.14 and 2.24 us, met
   * - thd_8mhz
     - 4.33%, 3.45% and 5.97%
     - Y feedforward: Y-to-X error 2.4% to 2.9% but peaking 1.1 to 2.5 dB; with the resized loop Q clipped (28% to 32%)
     - 2.15%, 1.67% and 7.73% at the pins, 1.43%, 1.17% and 2.03% at the core
     - 1.48%, 1.33% and 5.01% at the pins (1.54% at the core at ff_hot)
   * - amp_q_8mhz
     - 533, 552 and 551 mV
     - 458 to 500 mV with Q's mean 71 to 89 mV high
     - 561, 565 and 622 mV
     - 557, 536 and 607 mV
   * - thd_2mhz, amp_q_2mhz
     - the low range limit-cycled (37%, 1398 mV at tt)
     - the low range limit-cycled
     - 1.58%, 1.19% and 2.23%; Q 521, 513 and 555 mV
     - 1.12%, 0.81% and 2.22%; Q 518, 505 and 542 mV, met
   * - idd_active
     - 1.24 mA
     - 2.5 uA references, about 170 uA less by the cut's own count, lost with the cut
     - 1.239 mA (1.170 mA with the first cut's amplitude loop)
     - the ICFOA-'s Z copy at half size saves 40 uA (not taken); 1.360 mA at tt with the new ICFOAs alone, Q at 1.34 V peak to peak
   * - agc_overshoot
     - 126%, 274% and 62%
     - 9%, 23% and 16%
     - 6.2%, none at ss_cold (Q clipped after its mean drifted) and 38%
     - 19.0%, 31.5% and 7.0%
   * - allpass_amplitude
     - 599, 645 and 562 mV (bench with the VCM fault of "Allpass bench and VCM")
     - X1 cancellation in the ICFOA+, loop not closed at the range ends
     - 480, 511 and 448.5 mV
     - 462 mV at tt with the new servo; 529.5, 544.7 and 514.4 mV with the ICFOA+ cancellation and the new C2 (not taken)

The PI servo and the release on the orbit hold Q's mean within 50 mV at 8 and 2 MHz, which closes settle_8mhz and amp_q_2mhz. The allpass still keeps X1's capacitive current in its Z copy in this revision, so Q runs above I at 8 MHz. The fourth cut's cancellation and sizes fix that on the allpass's own bench, but the amplitude loop's presets and the kick's release angle must be set again for them before the whole circuit keeps its met rows, and the starts at VC = 3.0 V still run away.

With the start from power-down and the offset hold (section above), amp_q_8mhz (514, 509 and 535 mV), thd_2mhz (0.86%, 0.61% and 1.31%) and agc_overshoot (9.7%, 16.7% and 9.1%) are met at tt, ss_cold and ff_hot. thd_8mhz reads 1.28%, 1.19% and 2.03% at the pins (1.42% at the core at ff_hot), idd_active 1.304 mA with OUTQ at 1.07 V peak to peak, and allpass_amplitude 456, 474 and 442 mV once the servo holds I's mean within 10 mV of VCM (run8 and active, schematic with the allpass extracted, and ap8 on the extracted allpass, development runs of this revision). ap8 first let the offset hold follow Z1 during kick, while kick shorts Z1 to Q, so the hold took up the wrong current and I's mean sat 16 to 28 mV above VCM (406 to 444 mV); read at 1.6 to 2.6 us after a hold taken with Q at VCM, the servo had not yet settled and I's mean sat 24 to 29 mV low (462 to 494 mV). The hold now follows kick with Q at VCM, as in the bias wait, and ap8 reads 5.6 to 6.6 us after the start. No tune point is steady. At tt the two runs at VC = 3.0 V stop with "timestep too small" after their starts run away, so tune now reads each point's run apart: a stopped run gives none of its point's figures, nor any figure taken over every point, and the other points' figures stand.

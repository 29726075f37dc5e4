Design notes
============

Each entry is a failure met while the first transistor cut was built, with its cause and the fix that went in. Figures are schematic, tt, from the development runs named.

X loop built as a differential-difference pair
----------------------------------------------
The first ICFOA used the planned PMOS differential-difference amplifier, one pair on X against VCM and one on Y against VCM. In a DC sweep of Y from 0.3 V to 1.3 V, X stopped following 0.15 V from VCM. Each pair sees the full 0.5 V swing and switches completely, after which the sum of the two pairs carries no information. The pairs were replaced by matched PMOS source followers on X, Y and VCM, whose sources are averaged by two 200 kOhm poly resistors with equal 96 fF MIM capacitors across them. The NMOS pair then compares the average with the VCM replica and only sees the small loop error. The sweep error fell to under 10 mV over the whole range.

X loop peaking
--------------
With Miller capacitors straight from X to the class-AB gates the Y-to-X response peaked by 19 dB. The mirror poles at 1 um and the X pole split too little. The mirrors went to 0.5 um, and each Miller capacitor got a 4 kOhm poly nulling resistor. The open loop now crosses at 154 MHz with 65 degrees of margin (X loaded by its MOS resistor and 30 fF).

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
With C1/C2 above 2, the loop oscillates where the integrator's gain is 1/(a sqrt(r - 1)) with a = C2/(C2 + Cz1), which asks for G2 = G1/a, about 1.4 G1 here, before any loss. An open-loop AC sweep of the whole loop at VC = 2.27 V found unit loop gain only with R2b's gate at 2.65 V when R2a was 1.1 R1 and R2b 0.5 R1. R2a is now 1.65 R1, which puts the balance near 0.85 VC on R2b's gate, and R2b stays at half of R1.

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

Operating point of the whole circuit
------------------------------------
With EN low most nodes float, and ngspice's operating point failed at 1e-3 relative tolerance. It fell back to a transient operating point that took 25 s and sometimes failed too. The whole-circuit benches now start from zero with uic, ramp both supplies over 0.1 us and raise EN afterwards, as a real power-up does.

Vc search
---------
The first search put the open loop's zero-phase point at the target with an AC run of the allpass and integrator alone. The oscillation ran 7% to 16% lower, because the servo's square-wave current into Z1 detuned the loop and the MOS resistors' average conductance over a 0.5 V swing is below the small-signal value at VCM (run8 ran at 7.50 MHz). The AC search now gives only the first guess and the slope, and up to three short runs from enable (3 us at 8 MHz, 9 us at 2 MHz) correct Vc on the oscillation itself until it lies within 0.4% of the target. At tt the first cut's circuit took two runs (7.42 MHz, then 7.99 MHz), and the main run then measured 8.07 MHz (run8, development run, schematic).

Co-simulation path
------------------
In a clean clone under a folder with capitals in its name, every command bench lost its sequencer. ngspice lower-cases the d_cosim argument, so the compiled sequencer was not found, and one tune run then hung instead of ending. The command benches now copy the compiled sequencer into their own run folder, run ngspice there and name it relatively, as signoff already does for plain decks.

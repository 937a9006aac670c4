Design failures
===============

Each note gives a failure met while the first cut was designed, its cause,
and its fix. Bench faults are kept where they would mislead the next
designer.

Input stage and bias
--------------------

RGC booster loop margin of 49 degrees
   The booster loop rang with 3.6 dB of current peaking into the 2 pF
   photodiode. Cause: about 0.6 pF at the common-gate gate. Fix: a 1 pF
   cap_cmim at each gate, for 58 to 62 degrees at the three corners.

Booster margin of 47 degrees at fast_hot
   Broken at XS_P and XS_N together, the booster loops had 47.1 degrees in
   the fast range at fast_hot and 85 C (stability bench, schematic), where
   the earlier estimate on block copies, each booster broken alone, read
   58 to 62 degrees. Fix: 1.5 pF at each common-gate gate instead of 1 pF,
   for 58.3 degrees there (stability bench, fast_hot, 85 C, rgc extracted).

Closed-loop peaking in the fast range
   With the 2 pF photodiode the fast range's response peaked by 0.5 to 1.2
   dB at tt and by 1.8 to 3.3 dB at fast_hot, the higher figure at 85 C (ac
   bench, schematic, 1 pF booster capacitors). Taken as a two-pole loop, the
   amplifier's 58-degree margin accounts for about 0.3 dB. The rest is put
   down to the input stage by a hand analysis of the design review, not by a
   separate run: the RGC's input impedance rises with frequency as the
   booster's gain falls, so with the photodiode its current gain has a zero
   and a complex pole pair that lift it by about 2 dB near 30 to 45 MHz,
   where the fast range's -3 dB point lies. The 1.5 pF booster capacitors
   cut the fast_hot figures to 1.3 to 2.8 dB (ac bench, rgc extracted). No
   row limits the peaking, and both ranges' figures are printed at every
   corner (peaking_sensitive, peaking_fast).

Flicker noise of the Y current source
   The rhigh degeneration of the Y source, 2 um wide at 100 uA, gave
   4.5 pA/rtHz at 10 kHz. Cause: rhigh flicker grows as the current density
   rises. Fix: the same squares at 6 um wide.

Rejection tail out of headroom
   The tail had 0.06 V to spare with 50 uA of ambient light. Fix: a wider
   tail device, a higher VREJ tap and the rsil degeneration cut from
   3.47 kOhm to 3.05 kOhm, for 0.20 V of margin.

Noise of the VREJ path
   The VREJ follower, its mirror and the divider added 0.35 pA/rtHz over the
   band and 3 pA/rtHz at 10 kHz. Fix: a 50 kOhm and 30 pF filter after the
   follower, and 10 pF at the divider tap.

Booster lift from a PMOS follower
   A PMOS source follower cannot hold VLIFT at 0.3 V, because its gate
   would sit below AVSS. Fix: a flipped follower built from a third of a
   booster, so the lift tracks the booster at the same current density.

Amplifier, strings and followers
--------------------------------

Power-up latch of the amplifier
   With half of each output sink fixed, A could hold low with the first
   stage off, and Y followed it through Rf. This was a stable operating
   point. Fix: the output CMFB sets every output sink.

CMFB offset of 66 mV
   Cause: channel-length modulation in 0.5 um mirrors. Fix: 1 um PMOS and
   0.7 um NMOS mirrors, leaving 23 mV.

Switch resistance spread
   Equal NMOS and PMOS tap switches changed their resistance 2.2 times over
   the corners, because the NMOS body effect at 1.75 V is large. Fix: a
   PMOS-heavy transmission gate (40 um PMOS, 2 um NMOS in the fast string),
   within 0.55% of Rf over tt, slow_cold and fast_hot.

Sensitive-range margin at fast_hot
   The sensitive loop had 45.4 degrees with a 0.17 pF feedback capacitor.
   Fix: 0.19 pF, for 48.5 degrees.

Amplifier margin lost at the real input node
   In the whole front end the transimpedance loop had 45.2 degrees
   (sensitive) and 44.3 degrees (fast) at tt and 85 C, against 53 to 72
   degrees with an ideal stand-in at Y. The real Y node (common-gate drain,
   current source, switch capacitance and the RGC's own dynamics) lags 26 to
   37 degrees near the crossover. Fix: the Miller zero resistor raised from
   0.8 to 3.2 kOhm, and the sensitive feedback capacitor from 0.19 to
   0.29 pF, for 72.0 and 66.2 degrees there (stability bench, tt, 85 C,
   schematic).

Transimpedance following the supply
   With the code chosen at 3.3 V, the sensitive transimpedance read +2.8% at
   3.0 V and -1.9% at 3.6 V (trim bench, tt, schematic), against a 2% limit.
   The tap and range switches are 13% of Rf, and their PMOS VSG followed VCM,
   which was 0.53 of AVDD. A flat VCM still left 1.4%, from the switch body
   effect. Fix: VCM from a VGS multiplier with a slope of about 0.13 V/V,
   which cancels the body effect (within 0.3% from 3.0 to 3.6 V at the three
   corners in sizing runs).

Sensitive switches under the kit's minimum width
   The sensitive string's NMOS range and tap switches were 0.2 um wide,
   under the 0.30 um that the kit draws for sg13_hv_nmos. Fix: 0.3 um wide
   and 0.6 um long, which keeps the on-resistance of the old switch, and the
   fast string's NMOS scaled to 3 um by 0.6 um.

Code 0 too close to nominal at slow_cold
   After the switch resize code 0 lay only 0.91% under nominal at slow_cold
   and 3.6 V, so trim_span (at least 1%) failed. Cause: the new switches
   raised the slow_cold string by about 0.1% (the margin at 3.0 V fell from
   1.05% to 0.96%), and there was no slack. Fix: both strings centred 0.4%
   lower, for 1.32% (slow_cold) and 1.40% (fast_hot) on the trim bench,
   schematic.

Title line read as a device
   A netlist whose first line was not a comment lost that line to .include
   parsing. Fix: every netlist begins with a comment title.

Trimmed transimpedance following temperature
   The trimmed sensitive transimpedance moved by -13.8% at -40 C and by
   +12.1% at 85 C (trim bench, fast_hot, rgc extracted), and the fast range
   by as much. Cause: each string was 67% rsil (+3100 ppm/K) and only 20%
   rhigh (-2300 ppm/K), and its tap and range switches add +1300 to
   +1700 ppm/K (scripts/string_sizing.py at tt, ss and ff, 3.0 to 3.6 V).
   Fix: 34% rsil, 53% rhigh and 13% switches at the reset code, with every
   segment in the mix whose coefficients cancel (43% rsil), so the
   coefficient does not change with the code. The kept code now moves by
   -0.84% to +1.41% in both ranges (trim bench, three corners, 3.0 and
   3.6 V, rgc extracted).

Trim step read against nominal
   With the taps on a geometric law of 1.35% a code, the step measured
   against nominal read 1.99% at slow_cold and 1.67% at tt, although
   adjacent codes differ by 1.35% everywhere (trim bench, rgc extracted).
   Cause: a part at the wcs corner trims near code 0, far below nominal, and
   its top codes lie far above it. Fix: the trim bench takes the step as
   the largest relative change between adjacent codes, |Z(c+1)/Z(c) - 1|.
   On the earlier linear strings that figure read 1.28% to 1.35%.

Fast-range peaking at high codes
   On the re-mixed strings the fast range peaked by 3.50 dB at fast_hot and
   85 C and by 2.79 dB at -40 C, at the kept code 30 (ac bench, rgc
   extracted). Cause: the RGC's current gain rises by 2.5 to 3.6 dB near 30
   to 40 MHz, and at high codes about 30 tap nodes, with their switch
   junctions and wide rhigh segments, sit in the middle of Rf, where the
   loop no longer rolls that rise off. The peak follows the code rather than
   the MOS corner: 3.48 dB for ss with bcs resistors at code 30 against
   0.13 dB for ff with wcs resistors at code 1 (short AC deck). A capacitor
   across the whole fast Rf (0.29 pF) left 2.78 dB and cost the slow
   corner 4 MHz first. Fix: 2.9 pF from A to the string's first tap on each
   side, which bypasses only the segments and the tap switch, so its pole
   falls near 30 MHz at code 30 and above 100 MHz at code 1, and the Miller
   zero resistor raised from 3.2 to 4.0 kOhm to give the slow corner back
   its bandwidth. The fast range now peaks by at most 0.64 dB with at least
   40.85 MHz (ac bench, three corners, rgc extracted).

rhigh segment under the kit's minimum length
   By hand, the rhigh part of the first segment, 4 um wide, came to 0.82 um
   long, under the 0.96 um that the kit draws. Fix: the rhigh parts of the
   segments are 5 um wide in the sensitive string and 50 um in the fast
   one, for at least 1.055 um.

Code 0 too close to nominal at slow_cold, again
   With the new error amplifier merged, code 0 lay only 0.98% under
   nominal at slow_cold and 3.6 V, so trim_span (at least 1%) failed in the
   clean-clone run, while code 31 lay 2.6% over it at fast_hot. Cause: the
   rejection loop now lifts the 300 kHz test frequency by about 0.6% over
   the response at 100 kHz (curve_response, tt), so every code read about
   0.75% higher than on the strings' own sizing runs. Fix: Rf of both
   strings 0.63% lower, for equal margins at the two ends: 1.61% at
   slow_cold and 3.6 V and 1.81% at fast_hot and 3.6 V (trim bench, rgc
   extracted).

Drawn core
----------

Odd unit counts drawn twice over
   The ABBA order repeated itself for odd unit counts, so the sinks were
   drawn with 20 units and the boosters with 10. LVS caught it. Fix: the
   sinks, boosters and booster loads became four units each, so every
   matched row is an exact common centroid.

Tail gate bar and contacts off their rules
   The poly bar joining the tail's 15 fingers touched the active (Cnt.f,
   Gat.d), and the gate contacts sat 0.08 um below their Metal1 straps
   (Cnt.h, M1.c). Fix: the bar starts 0.18 um above the active and the
   contacts are centred on their straps.

Tracks off the 5 nm grid
   Four tracks over a 2.5 um unit were spaced at 0.625 um, off the kit's
   5 nm drawing grid. Fix: track spacing rounded down to 10 nm.

Inputs unbalanced by 1.2 to 2%
   IN_P's source strips faced the AVSS dummies while IN_N's faced Y_P, and
   each track spanned only its own vias, so one input's track was a pitch
   longer. Fix: neighbouring units face each other with the same terminal,
   the shared gate buses are split top and bottom, and every track runs the
   whole row (54.67 and 54.58 fF extracted).

Rejection gm lowered by the resistor segments
   The kit's rsil model adds 4.5 Ohm at each end of a body, so cutting each
   degeneration resistor into segments lowers the extracted gm. Ten
   segments gave 2% under the schematic. Fix: eight segments of 55 um, 1.5%
   under (rgc_gm bench, extracted).

Biased input capacitance unreadable
   Measured biased with the booster loops open, the input capacitance read
   -7.6 pF at tt, because the common-gate device's gm acted through the slow
   gate pole. Fix: the balance row measures the block unpowered, where it
   reads a steady 0.09 fF.

Rows moved by extraction
   The whole specification was run twice on the same sources, once with rgc
   extracted (the clean-clone run) and once with every block from its
   schematic, and each row's worst figure was set against its margin on the
   schematic. Two rows moved by more than a tenth of their margin.
   ambient_offset_mismatch rose from 6.55 to 11.06 mV (a third of its 13.45
   mV margin, offset bench, slow_cold), and the rms over the 20 samples rose
   by about a third at every corner (2.14 to 2.85 mV at tt). The extracted
   core holds each matched device as four single-finger units and each
   degeneration resistor as eight segments, each an instance with its own
   mismatch, and the kit's width error of each instance does not shrink with
   its area (see Error amplifier offset of 3.4 mV sigma), which is the
   likely cause; no run isolated it. The row still holds with 8.9 mV to
   spare. On rgc alone, rejection_gm fell from 187.2 to 184.0 uS at fast_hot
   (3.2 of its 7.2 uS margin, rgc_gm bench), because of the segments' end
   resistance (see Rejection gm lowered by the resistor segments). Every
   other row moved by at most 7% of its margin (supply_rejection_100k 45.9
   to 45.2 dB, stability_rejection 51.9 to 52.3 degrees).

Error amplifier, level shifter and logic
----------------------------------------

Error amplifier Gm rising above 100 kHz
   A single 1:100 output mirror with a 2 um by 500 um unit coupled VC to its
   gate through its drain-gate capacitance. Fix: two 1:10 stages with small
   output units, so each mirror's pole lies below its feedthrough.

Systematic offset beyond 50 mV
   Mirror ratios made with unequal widths and lengths left a 5.6 nA
   imbalance at VC. Fix: ratios made by counting identical fingers at the
   same length (0.2 mV left).

Input pair too small
   A 20 um by 10 um pair ran at gm/ID near 4. Fix: 70 um by 4 um.

d_cosim outputs stuck at zero
   One 36-bit output port exceeds the 32 bits that the Icarus shim passes
   per port. Fix: a 32-bit tap port and a 4-bit control port, which d_cosim
   joins into one output list.

Logic flops stepping twice per clock
   Separate low and high thresholds of the input bridge gave X between them,
   and 0, X, 1 is two rising edges in Verilog. Fix: one threshold at half of
   DVDD.

Logic file not found
   ngspice lowercases the path given to d_cosim, so a project folder with
   capitals breaks a deck run by hand. signoff links the compiled logic into
   each run folder under a lowercase name, so the benches are not affected.

Error amplifier range change walking the output
   At a range change the selected output mirror of the error amplifier had
   to charge its gates from a clamp level, through currents of a fraction of
   a microampere. For tens of microseconds the two output paths were
   unbalanced, and in the pulse bench the output walked 35 mV away after the
   change to the fast range. Fix: every output stays biased and only its
   drain is steered between VC and a rail, so no mirror gate moves (about
   1 fC into VC at tt, against 1.7 pC before).

Error amplifier offset of 3.4 mV sigma
   The kit gives every instance a width error of about 3 nm, so 1 um wide
   output units dominated the offset. Fix: wider units, and every device on a
   mirror node stacked from segments of the same length (2.2 to 2.4 mV sigma
   in 200 samples). The stacks later stopped the start-up transient and were
   replaced by single devices of the same size (see below), which gives back
   part of this gain; the offset bench's 60 samples stay the measure.

Supply rejection of 27 dB
   The rejection pair's reference gate took VREJ straight from a tap of an
   AVDD divider, while VC sits on its integrator capacitor. The AVDD ripple
   on one gate only became a differential input current. Fix: the reference
   gate sees VR, VREJ filtered by 2 MOhm and 20 pF like VC, with the filter
   bypassed during the preset (53 dB at tt, psrr bench, schematic).

Supply rejection of 24 dB at 100 kHz
   With the filtered VR the rejection still fell to 24.0 dB at 100 kHz in
   the sensitive range, on every mismatch sample alike (44 dB in the fast
   range, the range ratio apart), so the cause was systematic. A sweep from
   10 kHz to 10 MHz at tt showed AVDD ripple on VR through its filter
   (0.098 V/V at 10 kHz) while VC stayed near AVSS, because the integrator
   capacitors returned to AVSS. Fix: they return to VR, so VC follows VR and
   the ripple is common mode on the rejection pair (worst of 20 samples at
   tt: 47.1 dB at 100 kHz). It costs about 5 dB at 1 MHz, where the two
   nodes' own couplings no longer cancel (57.3 to 51.7 dB at tt, psrr
   bench, schematic).

Rejection loop margin read as 389 degrees
   After the integrator capacitors moved to VR, VR carried the integrator
   current, and a break at VC measured against ground saw VR as a second
   loop, so the phase wrapped by 360 degrees and the row passed on a
   meaningless figure. Fix: the stability bench takes the break voltages
   against VR (63.7 degrees at tt, within 0.4 degree of voltage injection
   alone).

Preset too short to balance the loop
   With a 2.4 us reset the preset could not charge VC from its power-up level
   through VREJ's follower, so after the release the rejection pair was
   unbalanced and the output clipped for tens of microseconds. Fix: the
   benches hold reset for 30 us, and VR is charged through its bypass switch.

Start-up stopped inside the error amplifier's stacks
   The start-up transient stopped with a time step too small at tt and at
   fast_hot, both at -40 C, 10 to 26 us after the supply ramp. The mirror
   devices were stacks of four series segments on one gate; their inner
   nodes swung beyond both neighbours from one time step to the next. Fix:
   each stack is one device of the same total length.

Dump node kicked above AVDD at a range change
   At fast_hot and -40 C the pulse bench stopped at the range change with a
   time step too small. The level shifter drives OF with a 0.2 ns edge, and
   the 10 um2 dump switch, turned off that fast, put half its channel charge
   on ext_a, which rose to 5.4 V with AVDD at 3.6 V. A 30 fF capacitor at
   ext_a did not help. Fix: each dump switch gate is driven through about
   40 kOhm of rhigh, a 1 ns edge; ext_a now peaks at 3.75 V.

Operating point in an unknown logic state
   d_cosim reads every logic output as 0 at the operating point, so all tap
   and range switches were open and the operating point failed into a
   transient one. Fix: the d_cosim wrapper sends the three lines whose reset
   level is 1 inverted, and the bench inverts them back, so the operating
   point is solved in the reset state.

Logic lost after an ngspice reset
   A deck that powered up four times with reset between the cases ran the
   logic only in the first case. After the reset d_cosim reported mismatched
   input and output counts, so the later cases ran without working logic.
   Fix: the start-up bench runs
   each range and ambient level in its own ngspice process.

Trim session at the data limit
   The trim bench drives one ngspice session through about 76 analyses. Each
   kept every vector of the circuit, and after about 110 commands ngspice
   reached its 5.4 GB data limit and ended, so the run measured nothing.
   Fix: the session saves only the outputs and destroys each analysis after
   its figure is read.

Loop gain and figures lost between analyses
   ngspice keeps a measured value in the plot of its own analysis, so a
   figure computed after the next analysis found nothing. Fix: each figure
   is printed as soon as it is measured, or kept in a control variable.

Every operating point by gmin stepping
   Each AC analysis of the whole front end solved its operating point again
   by gmin stepping, 300 to 2,000 iterations, so the trim bench's 76
   analyses took 17 to 30 minutes a run. Newton iteration from zero fails.
   From a nodeset of every circuit node it converges in 15 to 70 iterations
   at other codes and temperatures at tt and fast_hot, but at slow_cold only
   when the tap nets are left out of the nodeset, and at fast_hot only when
   they are in; no nodeset carries it across a range change. Fix: the command
   benches solve one operating point by gmin stepping for each range, write
   its node voltages as two nodesets, with and without the tap nets, and run
   each analysis in one of two sessions started from them, moving to the
   other when an analysis falls back to gmin stepping.

Every stability analysis at 85 C by gmin stepping
   The stability bench solved one operating point and started its 28 AC
   analyses from a nodeset without the range nets. At fast_hot and 85 C
   every one of them fell back to gmin stepping, so a run took 11 minutes
   against 4 at -40 C. With the range nets in, Newton iteration converged,
   but one nodeset cannot hold both ranges. Fix: each range of a plain deck
   runs in its own process from the nodeset of its own operating point, side
   by side, which brought the same run to 42 s with the same figures.

Time step held down by the logic
   The pulse bench took 12,886 time points for 56 us, because its 10 MHz
   clock ran for 39 us and the step never grew beyond the 10 ns print step.
   Fix: the clock runs only around the reset release and the range change
   (reset is asynchronous), and the step may grow to 50 ns where nothing
   moves. ngspice also cuts trtol from 7 to 1 for a circuit with XSPICE
   devices; restoring 7 stopped the fast_hot power-up at -40 C at the range
   change, where the erramp's dump node is kicked above AVDD, so both logic
   benches keep trtol at 1.

Clock bursts holding the logic benches' step down
   The pulse bench still took about 3,350 time points at every corner, about
   1,900 of them inside its 70 clock cycles, and each start-up power-up took
   2,700 to 4,000, of which 1,200 to 1,850 came from its 40-cycle burst
   (pulse and startup benches, every corner). Cause: every clock edge is a
   breakpoint after which ngspice cuts the step, and the bursts ran for many
   edges after the logic had settled. Fix: bursts of 10 and 12 edges in the
   pulse bench and 14 in the start-up bench, a largest step of 500 ns in the
   pulse bench with a marker source that puts time points on the edges of
   its measurement windows (a window without a time point fails its
   measure), 5 us in the start-up bench, and KLU in both. The pulse runs
   fell from about 56 s to 27 s and the start-up runs by a third of their
   CPU time, with every figure within 0.4% of its margin.

Settling time moved by trtol
   With ngspice's default trtol of 7 in the start-up bench, the sensitive
   range at fast_hot, -40 C and no ambient undershot to -21.7 mV near 85 us
   against -19.3 mV at trtol 1, so the settling time read 86.9 us against
   67.0 us. Cause: the looser step control is too coarse for that slow tail,
   which runs within about 1 mV of the 20 mV band. Fix: both logic benches
   keep trtol at 1.

Solver lost with KLU at slow_cold, -40 C
   With KLU the pulse bench found no operating point at slow_cold and
   -40 C: dynamic and true gmin stepping, source stepping and the transient
   op all failed, and the run gave no value for function_corners (clean-clone
   run of .ci/run). The same deck with the default solver finds it in one
   dynamic gmin stepping and reads 1.185 to 1.191 (pulse, slow_cold, -40 C,
   rgc extracted). On the next clean-clone run the start-up bench's
   sensitive power-up at slow_cold and -40 C stopped on a time step too
   small at 6.9 us, in the supply ramp, and with the default solver it
   settled in 182.9 us. Cause: not isolated; only KLU's path failed, in two
   decks. Fix: both logic benches keep the default solver. A pulse run takes
   about 42 s against 27 s, and the slowest power-up 88 s against 73 s
   (startup, tt, 85 C, fast range, 50 uA).

Nodeset analyses slowed by the strings
   Each analysis of a trim session at slow_cold, 3.6 V, fast range took
   about 93 Newton iterations and 15 s from its nodeset, against 33
   iterations and 3 s in the sensitive range at tt, and that session ran
   for about 16 minutes (clean-clone run). Of the 744 nodeset lines, 520
   were the inner nets of the two strings. Cause: the time of a nodeset
   iteration grows with the number of nodeset lines, while the strings'
   inner nets, linear between the ends, need none. Fix: the nodesets leave
   the strings' inner nets out, and the same analyses take 5.6 s in the same
   number of iterations, with the same transimpedance to 2e-6. The trim
   bench at slow_cold then took 9.6 CPU-minutes for both supplies.

Peaking read below zero
   The ac bench took its 300 kHz reference by an interpolated measure and
   the peak as the sweep's largest value less that reference, so a flat
   response could read about -2e-7 dB. A row with a lone maximum fails on a
   negative figure. Fix: the sweep starts at 300 kHz and its first point is
   the reference, so a flat response reads exactly zero (ac bench,
   slow_cold).

Rejection loop peaking by 3 to 4 dB near 15 kHz
   The response rose by 3.0 dB (tt, 85 C) and 4.0 dB (fast_hot, 85 C) near
   the rejection corner (ambient bench, peak_low_db). Cause: the error
   amplifier's mirror gates, tens of pF at about 1 uA, put poles at 22 to
   26 kHz and lagged 26 degrees at the 7 kHz crossover. For this high-pass
   the peak follows the lag where the loop gain is 0.2 to 0.5 rather than
   the phase margin alone: a 74-degree margin with one pole at 3.3 times the
   crossover still peaks by 1.45 dB. Fix: an rhigh and cap_cmim network from
   drn_b, ahead of the mirrors, adds the current that the mirror gates hold
   back, so the amplifier's Gm stays within 7% and 3 degrees of its low
   value up to 100 kHz (erramp alone, tt). The peak is now at most 0.32 dB
   and the loop margin at least 83.7 degrees (ambient and stability
   benches, three corners).

Second run for one analysis
   The offset and psrr benches ran every range of every mismatch sample
   twice: a first run solved the operating point by gmin stepping for a
   nodeset, and a second ran the deck's one analysis from it. For one range
   of offset sample 1 at slow_cold the first run took 15.1 s of CPU and the
   second 23.0 s, while the deck alone, solved by gmin stepping, took 14.5 s
   and read the same offset to 5e-6 (short runs of the offset deck). Fix: a
   range with one analysis runs alone; the ambient and stability benches,
   with 3 and 14 analyses a range, keep the nodeset (the ambient range at
   fast_hot, -40 C: 39.7 s alone against 17.0 s for both runs).

Fast range solved from the sensitive range's nodeset
   With the strings' inner nets out of the nodesets, the ac bench at
   slow_cold and -40 C read the fast range at 41.0 MHz with 1.68 dB of
   peaking, so peaking_fast (at most 1 dB) failed in the clean-clone run,
   where the run before had read 65.6 MHz and no peaking. The same circuit
   solved by gmin stepping alone reads 65.7 MHz and no peaking (short AC
   deck from that run). Cause: the ac bench solved the fast range in the
   sessions of the sensitive range, whose nodeset no longer held the
   strings, and the operating point it converged to was another one.
   Fix: the ac bench gives the fast range its own sessions and nodeset,
   solved in the fast range, as the trim bench already did.

Rejection corner raised by the flat error amplifier
   With the feedforward error amplifier the fast range's corner reached
   11.8 kHz at fast_hot and -40 C (ambient bench, rgc extracted), within the
   20 kHz limit, but more than a quarter of the margin of the 6.95 kHz that
   the earlier amplifier gave. Cause: its degeneration of 83 kOhm had been
   set for the earlier crossover. Fix: 112 kOhm (rhigh 75 um long), for
   9.25 kHz there (ambient, fast_hot, both ends, rgc extracted). The
   slowest power-up moved from 390 us to 412 us (startup, slow_cold, 85 C,
   sensitive range, 50 uA).

Mirror diodes closed through source followers
   Buffering each long mirror diode with a source follower from drain to
   gate gave a flat AC response, but the supply bench stopped with a time
   step too small at tt. Cause: in the kit's quasi-static model the long
   diode's drain-charge transcapacitance, about a quarter of its 7 to 22 pF
   gate, feeds the gate back to the drain in phase, a positive loop gain
   near 7. Fix: dropped for the feedforward network.

Fast range through the slow mirrors
   The steered 9/10 outputs carried the fast range's Gm through the same
   slow mirrors, and a feedforward for them would need about 40 pF. Fix: the
   fast range takes its extra Gm from one drn_a unit ahead of the mirrors,
   balanced by three tail fingers on side B, each on a cascode.

Rejection loop lifting the 300 kHz reference
   The first division's drn nodes lagged 47 to 75 degrees at 300 kHz, where
   the loop still lifted the fast range's trim frequency by 0.25 dB
   (ambient deck, fast_hot, 85 C), and model_bandwidth rose from 6.1 to
   7.4% (model bench, slow_cold). Fix: 50 um units instead of 75 um, and
   1.35 pF from drn_b into the fast sink's cascode source, which cancels the
   drn pole of the fast path.

Fast-range offset following VC
   With 50 uA of ambient VC sits 0.7 V below VR, and the uncascoded
   fast-range outputs followed it: 2.8 mV of offset (ambient bench,
   slow_cold, 85 C). Fix: both fast-range outputs are cascoded.

Supply rejection of 24 dB from the drn lead
   Supply rejection fell to 24.4 dB at 100 kHz and 26.0 dB at 1 MHz (psrr
   bench, tt, 20 samples). Cause: the drn lead capacitor fed the fast
   source's cascode source, which follows AVDD, and the feedforward network
   on VC drew a current from VC's own ripple (4.5 dB of it). Fix: the lead
   feeds the sink cascode's source and the network feeds the source of a
   cascode on the sensitive output, not VC.

Ripple current on VC over a 20 pF integrator
   Supply rejection at 100 kHz read 42.09 dB at slow_cold (psrr bench,
   sample 17), against 42.90 dB before the error amplifier was changed.
   Cause: supply ripple reaches VC as small currents through the rejection
   pair's gate overlap (about 3 nA/V) and the PMOS junctions on VC (about
   1.8 nA/V), and VC less VR is that current over the integrator. Fix: a
   30 pF integrator with 1.5 times the Gm, so the crossover stays, for
   43.64 dB there.

Slower power-up with the larger integrator
   With Gm raised through the degeneration alone, the sensitive range with
   50 uA settled in 484 us at slow_cold and 85 C (start-up deck). Cause: the
   same output currents slewed 30 pF, and VR, filtered by 2 MOhm and 30 pF,
   recovered slowly from the power-up swing. Fix: tails of 10 uA instead of
   7 uA and a 1.33 MOhm VR filter, which keeps VR's 40 us time constant, for
   391 us (startup bench, slow_cold).

Behavioural model
-----------------

Sensitive range 9% wide with a one-pole amplifier
   The first model built its two-pole closed loop from the amplifier's A0
   and its GBW read at 1 MHz, with the input capacitance and the strings'
   Rf and Cf summed from the block runs. It read 15.96 MHz against 14.62 MHz
   for the transistors in the sensitive range at tt (9.2%). The amplifier is
   no one-pole amplifier: its Miller zero leaves its phase 72 degrees from
   the inversion at 30 MHz rather than 90, so the real loop is better
   damped than the formula. Composing the loop from the measured gain curve
   instead matched the sensitive range within 0.2%.

Fast range 5% wide from a composed loop
   With the measured curves of the amplifier, the strings' two-port and the
   rgc's output admittance, the fast range still read 54.8 MHz against
   51.6 MHz. The loop closed at its pins and driven by a test current at Y
   gave 6% less gain at 30 MHz than the composition, so the composition
   missed a path of its own. Adding the current that the fast string draws
   through the amplifier's output impedance (550 Ohm at 50 MHz) moved it
   only to 54.3 MHz from 54.8 MHz, and the rest was not isolated. Fix: the
   model bench runs the amplifier loop closed by its own strings, with every
   load of Y and of the outputs, and the rgc's output admittance is folded
   in from its own run. The fast range then read 2.2% wide at tt.

Closed loop of the fast range that is no two-pole response at slow_cold
   At slow_cold the fast range's loop gain sags by 2.5 dB between 10 and
   100 MHz before it falls, and a least-squares fit of a pole pair over the
   band ran to the edge of its search. Fix: the fit weights the error in dB
   around the -3 dB point of the whole chain, since the bandwidth depends on
   the gain there. The worst bandwidth error is 6.1% (slow_cold, fast range).

Model's rejection corner higher than the transistors'
   The model's rejection loop is an integrator alone, and its corner at tt
   reads 7.65 kHz against 5.36 kHz for the transistors (curve_response).
   The transistors' response rises by 2.7 dB near 16 kHz, so their loop has
   a second pole that the model leaves out, probably the 4 kHz reference
   filter of the rejection pair, which no run isolated. No row compares the
   two corners. The model's corner
   is held to the specification's 20 kHz (model_rejection_corner), which
   the planted degeneration fault breaks.


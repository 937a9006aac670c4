Design review
=============

The plan was reviewed before design work by reviewers who were given only the
specification and the plan. Each finding below holds a failing case worked
through the plan by hand, the fix that went into the design, and the run or
test that covers it. A second reading of the revised plan added the cases
SR1 to SR3, and a review of the first whole-circuit landing, made from its
netlists, benches and short runs beside them, added DR11 to DR19. The plan
for the flat gain and the flat response, read with the built netlists and
the kit's resistor models, added DR20, DR21 and DR24. No limit was eased
for any of them.

.. list-table::
   :header-rows: 1
   :widths: 6 38 8 30 18

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Followers with their body at AVSS have a gain near 0.82, so the
       transimpedance at the pins was 82 kOhm and no code could trim it.
     - high
     - Follower bodies tied to their sources. Rf is sized for the measured
       follower gain, and the transimpedance is measured at the pins.
     - function_typical, trim_sensitive, trim_fast
   * - DR2
     - One fixed compensation cannot serve both ranges: the sensitive loop
       had 20 to 33 degrees of margin at the GBW that the fast range needs.
     - high
     - A cap_cmim across each sensitive Rf, behind its range switch. The
       GBW is set by the fast range.
     - stability_tia, bandwidth_sensitive, bandwidth_fast
   * - DR3
     - The rejection corner was 19.6 kHz at typical and 29 to 34 kHz at
       fast_hot, not 8 kHz.
     - high
     - Error amplifier Gm of 0.1 uS (sensitive) and 1 uS (fast), rejection
       pair degenerated with rsil.
     - rejection_corner
   * - DR4
     - rhigh trim segments moved the step with the corner they correct: a
       1.56% step at wcs and a 5.1% residual at bcs.
     - high
     - Composite strings with rsil segments, nominal at code 13. The
       geometric strings of DR21 later replaced them.
     - trim_step, trim_sensitive, trim_fast
   * - DR5
     - A series chain of shorting switches put up to six T-gates in the fast
       range's current path (10% error), or cost the 30 MHz row.
     - high
     - Tapped strings, so the current passes one tap switch and one range
       switch whatever the code.
     - trim_fast, bandwidth_fast
   * - DR6
     - The trim search had no guard: a NaN reading wins min(), and a part at
       an end code could ship 5% off.
     - high
     - Non-finite and implausible readings are rejected and repeated, the
       search steps until the error changes sign, and the kept error is
       guarded at 1.5%.
     - tests/test_trim.py
   * - DR7
     - At fast_hot the input node sat one VGS above ground, too low for the
       rejection device carrying 125 uA.
     - medium
     - The boosters' sources are lifted so that the input nodes stay within
       0.9 to 1.4 V.
     - ambient_offset, ambient_gain_loss
   * - DR8
     - A starved error amplifier slews the 20 pF integrator at 0.1 to
       1 V/ms, so start-up took 1.2 to 10 ms.
     - high
     - A degenerated amplifier and a preset of VC while the logic is in
       reset.
     - startup
   * - DR9
     - The offset row ran without mismatch and could not see the error
       amplifier's own offset.
     - medium
     - A 20-sample mismatch row on an operating-point bench.
     - ambient_offset_mismatch
   * - DR10
     - The noise budget was off by a factor near 1.4, and a bare lift
       resistor or a narrow rhigh carrying DC could fail the noise row.
     - medium
     - Budget recomputed, lift made by a current source, every rhigh
       carrying DC at least 2 um wide.
     - noise, tests/test_resistor_noise.py
   * - DR11
     - The output CMFB closed inside tia and the booster and servo loops
       inside rgc, where the stability bench had no probe, so
       stability_cm and stability_rgc gave no value.
     - high
     - The servo and the CMFB are leaf blocks of their own (cmservo,
       cmfb), and each booster senses its input through its own pin
       (XS_P, XS_N). Every loop is broken at a block pin, so the drawn rgc
       is measured extracted.
     - stability_cm, stability_rgc
   * - DR12
     - Supply rejection at 100 kHz fell to 24 dB on some mismatch samples
       at typical, while it stayed above 50 dB at 1 MHz.
     - high
     - The path was found and mended at its cause (see the failure notes),
       and a project row holds 35 dB at 100 kHz on 20 samples.
     - supply_rejection_100k
   * - DR13
     - In the fast range at 85 C the response with the 2 pF photodiode
       peaked by about 1.1 dB at typical, which the amplifier's margin
       alone does not explain.
     - medium
     - The ac bench prints the peaking of both ranges at every corner, and
       the booster margin is measured.
     - ac (peak_sensitive_db, peak_fast_db), stability_rgc
   * - DR14
     - The trimmed transimpedance drifts by about -14% at -40 C and +12% at
       85 C, because about two thirds of each string is rsil.
     - medium
     - Reported in the README. A string whose rsil and rhigh shares cancel
       their temperature coefficients is left for a later revision.
     - trim (drift_cold, drift_hot)
   * - DR15
     - CI used 28 of its 30 minutes before the extracted core, the doubled
       loop analyses, the core's configuration and the faults were added.
     - high
     - Each plain whole-circuit deck solves its operating point once by
       gmin stepping and runs its analyses from that nodeset, the trim
       bench sweeps both ranges side by side, the two configurations run
       side by side, and every fault is aimed at a short row.
     - CI wall time in the README
   * - DR16
     - A model that holds the RGC as a fixed current gain misses the fast
       range's bandwidth by about 10%, because the gain rises by about
       2.3 dB near 30 MHz.
     - medium
     - The model carries the RGC current gain as a zero and a complex pole
       pair, fitted from the rgc block run with the 2 pF photodiode.
     - model_bandwidth (met: the fit is a zero near 30 MHz and a pole pair
       near 43 MHz with Q 0.69 at tt, model bench)
   * - DR17
     - The crossings varied AVDD alone, although the level shifter is
       weakest at AVDD 3.6 V with DVDD 1.08 V at slow and cold.
     - medium
     - That crossing runs the start-up bench and a one-shifter transient
       that prints its flip margin.
     - make crossings, doc/crossings.rst
   * - DR18
     - Breaking one booster loop while the other stays closed reads about
       10 degrees high, because the photodiode then sees the other side's
       inductive input.
     - medium
     - Both boosters are broken together at XS_P and XS_N, once
       differentially and once in common mode.
     - stability_rgc
   * - DR19
     - The sensitive string's NMOS switches were 0.2 um wide, under the
       kit's 0.30 um minimum.
     - medium
     - Every NMOS switch of the strings is at least 0.3 um wide and 0.6 um
       long, which keeps the on-resistance. The followers' isolation
       junctions stay estimated at the level above until that block is
       drawn.
     - the drawn core's DRC, trim rows
   * - SR1
     - The start-up record of 0.3 ms could never exceed the 1000 us limit,
       and a loop stuck at power-up looks settled on a flat output.
     - high
     - Records of 1.5 ms in both ranges at 0 and 50 uA of ambient, each a
       fresh power-up with the logic. Settling is judged against a
       differential output of zero and an output CM within its window at the
       record's end, and a record that ends off its operating point counts
       as unsettled.
     - startup, startup_final_offset
   * - SR2
     - Degenerating the error amplifier to 0.1 uS needs about 10 MOhm per
       side, whose body capacitance bypasses it above about 80 kHz and
       lowers the sensitive gain by about 9% against 1% in the fast range.
     - high
     - The amplifier core is degenerated to about 10 uS by a 120 kOhm
       resistor, and its output current is divided by 100 or 10 before the
       integrator. In a block bench with the kit's resistor body capacitance,
       run while sizing, its Gm from 100 kHz to 10 MHz stayed below 0.12 of
       its low-frequency value.
     - range_ratio, trim_fast
   * - SR3
     - At the resistor corners an end code can hold the best error with the
       target beyond it, so a search that rejects one-sided end codes fails
       good parts.
     - medium
     - End codes are judged by the 1.5% guard alone, and the string
       proportions were recomputed from the kit's corners. The target lies
       1.0% (slow_cold) to 14.5% (tt) inside the span of the codes (trim
       bench, schematic).
     - tests/test_trim.py, trim_span
   * - DR20
     - A string re-mixed for a switch coefficient of +4000 ppm/K would
       leave only +1300 ppm/K to cancel, as the landed drift figures show,
       and its 27% rsil and 60% rhigh would read about +3.1% at -40 C.
     - high
     - The switches were measured in sizing runs (+1300 to +1700 ppm/K at
       tt, ss and ff, 3.0 to 3.6 V), and the strings are 34% rsil, 53% rhigh
       and 13% switches at the reset code. The trimmed gain moves by -0.96%
       to +1.58% in both ranges (trim bench, three corners, 3.0 and 3.6 V,
       rgc extracted).
     - gain_drift_cold, gain_drift_hot
   * - DR21
     - The new mix spreads about +/-19% over the resistor corners. A linear
       string of 31 steps under 1.5% spans at most 1.465, and a part at wcs
       that trims near code 0 would see steps of about 1.75% of its string.
     - high
     - Geometric taps of 1.35% a code (1.0135^31 = 1.52), every segment of
       the zero-coefficient mix, and the reset code moved to 14. The step
       is read as the relative change between adjacent codes, 1.355% to
       1.366%, and nominal lies at least 1.68% inside the span (trim bench,
       three corners, rgc extracted).
     - trim_step, trim_span, trim_sensitive, trim_fast
   * - DR24
     - The error amplifier's mirror nodes carry tens of pF of gate at about
       1 uA, with poles near 22 to 40 kHz, and cost the rejection loop about
       37 degrees at its 7 kHz crossover. The response peaked by 2.7 to
       4.0 dB near 15 kHz, and a tenfold Gm would put the crossover past
       them.
     - high
     - A feedforward network from drn_b, ahead of the mirrors, adds the
       current that the mirror gates hold back, and the fast range takes
       its extra Gm ahead of the mirrors, and the degeneration is 112 kOhm.
       The peak is at most 0.27 dB, the corner at most 9.25 kHz and the
       loop margin at least 84.2 degrees (ambient and stability benches,
       three corners, rgc extracted). The acquire mode's separate
       transconductor is left for that mode.
     - peaking_low, stability_rejection, rejection_corner

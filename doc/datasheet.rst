Ladlux datasheet
================

Ladlux is a differential infrared receiver front end for a microcontroller's
short-range optical port, on IHP SG13G2. You connect a photodiode of about
2 pF directly across IN_P (cathode) and IN_N (anode), with no coupling
capacitor. Two regulated-cascode common-gate inputs sense its photocurrent
differentially, and a two-stage fully differential shunt-feedback amplifier
turns it into a differential voltage of 100 kOhm in the sensitive range or
10 kOhm in the fast range. Source followers drive a 0.5 pF comparator load
at OUT_P and OUT_N. An integrating error amplifier steers a rejection pair
at the inputs, so that ambient light up to 50 uA never reaches the
amplifier. A 5-bit trim word adjusts both feedback strings, and a small
synchronous control block sequences range and trim changes.

.. code-block:: text

              AVDD 3.0-3.6 V                                          DVDD 1.2 V
   IREF 10uA --> [bias] --> bias currents and references               CLK RST_N RANGE TRIM[4:0]
                                                                              |
   IN_P (PD cathode) --+--[rgc half P]--Y_P--+--[tia: 2-stage FD]--A_P--[outbuf]--> OUT_P
          |  2 pF      |                     |<--[fb_sens | fb_fast]--+             |
   IN_N (PD anode)  ---+--[rgc half N]--Y_N--+----------------------A_N--[outbuf]--> OUT_N
                       ^                                                            |
                       +--- rejection pair <-- VC --[erramp: OTA + C_int] <---------+
                            36 level shifters (lvlshift) <-- [ladlux_ctrl] (logic)

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - AVDD, AVSS
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - DVDD
     - supply
     - 1.08 to 1.32 V
     - control logic and level-shifter inputs
   * - IN_P, IN_N
     - input
     - 0.9 to 1.4 V
     - photodiode cathode and anode
   * - OUT_P, OUT_N
     - output
     - common mode near 0.9 V
     - differential output into a 0.5 pF comparator load
   * - IREF
     - input
     - 10 uA sunk
     - bias reference
   * - CLK, RST_N
     - input
     - DVDD logic
     - control clock (up to 50 MHz) and active-low reset
   * - RANGE
     - input
     - DVDD logic
     - 0 selects the sensitive range, 1 the fast range
   * - TRIM[4:0]
     - input
     - DVDD logic
     - trim code, code 14 while in reset

Electrical characteristics
--------------------------

Every figure below comes from the clean-clone CI run named in the README,
simulated by ``signoff`` at the corners tt (3.3 V, 27 C), slow_cold (ss,
3.0 V, -40 C, resistors and capacitors wcs) and fast_hot (ff, 3.6 V, 85 C,
bcs), and at -40 and 85 C at each corner where the row says so. "Extracted"
means the whole front end with the input core (rgc) extracted from its
layout and every other block from its schematic. "Model" means the
Verilog-A model with parameters from that corner's block runs. Min and max
are taken over every corner and temperature that the row runs; typical is
tt.

.. list-table::
   :header-rows: 1
   :widths: 22 30 9 12 9 8 20

   * - Parameter
     - Conditions
     - Min
     - Typical
     - Max
     - Unit
     - Run
   * - Transimpedance, sensitive range
     - after trim, 27 C, 3.0 and 3.6 V, distance from 100 kOhm
     - 
     - 0.06 to 0.15
     - 0.78
     - %
     - trim bench, extracted
   * - Transimpedance, fast range
     - the sensitive range's code, distance from 10 kOhm
     - 
     - 0.22 to 0.45
     - 1.02
     - %
     - trim bench, extracted
   * - Trim step
     - \|Z(c+1)/Z(c) - 1\|, both ranges
     - 1.355
     - 1.355 to 1.357
     - 1.366
     - %
     - trim bench, extracted
   * - Untrimmed error
     - code 14, sensitive range, 27 C
     - -18.9
     - -0.06 to -0.15
     - +18.5
     - %
     - trim bench, extracted
   * - Drift of the trimmed gain
     - 27 C to -40 C, both ranges, 3.0 and 3.6 V
     - -0.96
     - +0.17 to +0.43
     - +1.37
     - %
     - trim bench, extracted
   * - Drift of the trimmed gain
     - 27 C to 85 C, both ranges, 3.0 and 3.6 V
     - -0.32
     - +0.40 to +0.54
     - +1.58
     - %
     - trim bench, extracted
   * - Bandwidth, sensitive range
     - -3 dB, 2 pF photodiode, trimmed, -40 and 85 C
     - 10.55
     - 12.74 to 14.24
     - 17.57
     - MHz
     - ac bench, extracted
   * - Bandwidth, fast range
     - -3 dB, 2 pF photodiode, trimmed, -40 and 85 C
     - 41.1
     - 41.1 to 57.5
     - 65.7
     - MHz
     - ac bench, extracted
   * - Bandwidth at 27 C
     - reset code, sensitive / fast range
     - 9.05 / 46.87
     - 13.61 / 47.40
     - 20.60 / 55.69
     - MHz
     - model bench, transistors, extracted
   * - Peaking, sensitive range
     - over the 300 kHz value, -40 and 85 C
     - 
     - 0 to 0.001
     - 0.014
     - dB
     - ac bench, extracted
   * - Peaking, fast range
     - over the 300 kHz value, -40 and 85 C
     - 
     - 0 to 0.24
     - 0.60
     - dB
     - ac bench, extracted
   * - Peaking near the rejection corner
     - over the 1 MHz value, reset code 14, both ranges, 0 and 50 uA, -40 and 85 C
     - 
     - 0.007 to 0.13
     - 0.27
     - dB
     - ambient bench, extracted
   * - Input noise current
     - rms over 10 kHz to 4 MHz, sensitive range, 85 C
     - 2.10
     - 2.23
     - 2.40
     - pA/rtHz
     - noise bench (.noise), extracted
   * - Output offset
     - 50 uA of ambient, reset code 14, both ranges, -40 and 85 C
     - 
     - 0.17 to 0.39
     - 1.31
     - mV
     - ambient bench, extracted
   * - Output offset, mismatch
     - 50 uA of ambient, 20 samples
     - 
     - 6.37 (worst tt sample)
     - 10.92
     - mV
     - offset bench, extracted
   * - Gain loss
     - 50 uA of ambient, in band, reset code 14
     - 
     - 0.002 to 0.005
     - 0.0067
     - dB
     - ambient bench, extracted
   * - Rejection corner
     - low -3 dB point, reset code 14, 0 and 50 uA, -40 and 85 C
     - 2.76
     - 4.49 to 7.03
     - 9.25
     - kHz
     - ambient bench, extracted
   * - Supply rejection at 1 MHz
     - AVDD to output, 20 samples
     - 46.5
     - 51.9 (worst tt sample)
     - 
     - dB
     - psrr bench, extracted
   * - Supply rejection at 100 kHz
     - AVDD to output, 20 samples
     - 43.7
     - 46.5 (worst tt sample)
     - 
     - dB
     - psrr bench, extracted
   * - Supply current
     - AVDD and DVDD, either range
     - 
     - 1.65
     - 
     - mA
     - supply bench, tt only, extracted
   * - Start-up
     - from the start of a 10 us ramp of AVDD and DVDD, RST_N released
       19 us after its end, to output within 20 mV, both ranges, 0 and 50 uA
     - 80
     - 96 to 236
     - 412
     - us
     - startup bench, extracted
   * - Pulse height over nominal
     - reset code, both ranges, -40 and 85 C
     - 0.788
     - 0.988 to 0.993
     - 1.193
     - 
     - pulse bench, extracted
   * - Phase margin, amplifier loop
     - both ranges, -40 and 85 C
     - 62.3
     - 73.5 to 90.6
     - 
     - deg
     - stability bench, extracted
   * - Phase margin, rejection loop
     - both ranges, 0 and 50 uA
     - 84.2
     - 86.6 to 89.4
     - 
     - deg
     - stability bench, extracted
   * - Phase margin, common-mode loops
     - output CMFB and input servo
     - 65.0
     - 65.0 to 89.3
     - 
     - deg
     - stability bench, extracted
   * - Phase margin, booster loops
     - both boosters broken together
     - 58.4
     - 62.1 to 63.5
     - 
     - deg
     - stability bench, extracted
   * - Model bandwidth error
     - against the transistors, reset code, both ranges
     - 0.35
     - 1.04 / 2.90
     - 4.67
     - %
     - model bench, model and extracted
   * - Model rejection corner
     - reset code 14, both ranges
     - 5.23
     - 6.03 to 6.48
     - 8.19
     - kHz
     - model bench, model
   * - Eye height
     - model, fast range, 50 uA ambient, 10 uA PRBS7 at 25 Mb/s
     - 80.0
     - 97.9
     - 118.2
     - mV
     - model bench, model

The ambient bench and the model bench hold every corner at the reset code
14, not at the code that the trim procedure keeps, so the rows of the
rejection corner, the peaking near it, the output offset with ambient and
the gain loss are the untrimmed part's. The rejection corner scales with the
transimpedance at the kept code, by about 1.0135 a code (the trim step row),
so a trimmed part's corner differs from the row's by that factor for each
code between the kept code and 14: higher above code 14 and lower below it.
The start-up row counts from the start of the startup bench's supply ramp,
10 us long, and holds only for such a ramp (see Reset, clock and
range-change timing).

Typical curves
--------------

Each curve is plotted by ``make curves`` (or ``make model-report`` for the
eye) from the simulation that its title names, at tt with the input core
extracted and the reset code 14 unless stated.

.. figure:: response.png

   Transimpedance against frequency in both ranges with the 2 pF
   photodiode (curve_response bench). The rise near 16 kHz is the
   rejection loop's high-pass corner.

.. figure:: pulse.png

   Pulse response: 1 uA for 400 ns in the sensitive range, then 10 uA in the
   fast range after a range change, with the logic in the loop (pulse bench,
   ``make demo``).

.. figure:: noise_density.png

   Input-referred noise current density at 27 and 85 C, from .noise
   (curve_noise bench).

.. figure:: trim_law.png

   Transimpedance at 300 kHz against the trim code in both ranges
   (curve_trim bench).

.. figure:: supply_rejection.png

   Attenuation from AVDD to the differential output against frequency,
   without mismatch (curve_supply bench).

.. figure:: eye.png

   Eye of the model in the fast range with 50 uA of ambient light and a
   10 uA PRBS7 at 25 Mb/s, 20 sequence periods (``make model-report``).

Layout of the input core
------------------------

.. figure:: rgc_layout.png

   The input core (both RGC halves and the rejection pair), 105.4 um by
   206.1 um, drawn common-centroid by ``layout/rgc.py``.

Trim procedure
--------------

The transimpedance is trimmed once in production, in the sensitive range,
at 27 C and 3.3 V. You apply a 300 kHz test current across the inputs and
read the differential output, starting at code 14. Each code multiplies the
transimpedance by about 1.0135, so the first reading predicts the code.
Repeat each reading, and
reject the part when a reading is not finite or lies outside 60 to 140% of
nominal. Step the code until the error changes sign and keep the closer of
the two codes on either side. An end code (0 or 31) is kept only when the
target lies beyond it, and the part fails when the kept error exceeds 1.5%.
The fast range uses the same code, since both strings follow one law.
``ladlux/trim.py`` implements this procedure, and the trim and ac benches run
it with ngspice as the tester.

Reset, clock and range-change timing
------------------------------------

All control inputs are synchronised to CLK, which may run at up to 50 MHz
and may be stopped once the state has settled. Edges below are rising edges
of CLK.

.. list-table::
   :header-rows: 1

   * - Event
     - Response
   * - RST_N low (asynchronous)
     - The sensitive range, code 14 and the integrator preset at once.
   * - RST_N released
     - The control leaves reset after the second edge. The preset is
       released at the fourth edge.
   * - New TRIM word, held
     - The word is taken once it has been stable for two cycles after its
       two-stage synchroniser: the new tap closes at the fifth edge, and the
       old tap opens one cycle later (make before break).
   * - RANGE changed, held
     - After its two-stage synchroniser, both range switches close at the
       third edge and stay closed for exactly four cycles. The old range
       switch opens at the seventh edge.

Bits of a trim word that settle in different cycles are never taken apart,
because the word must be stable for two cycles first. Hold RST_N low while
the supplies come up; the preset balances the rejection loop. The start-up
row and the specification's 1000 us count from the start of the supply
ramp in the startup bench, which ramps AVDD and DVDD from 0 V over 10 us
and releases RST_N 19 us after the ramp ends. They hold for such a ramp
only: with a slower ramp the front end settles later than the row's time
after power-on. No slower ramp has been simulated for this datasheet, so
hold RST_N low until both supplies are within their range, and allow for
the rejection loop to settle after its release.

Using the model
---------------

``model/ladlux.va`` is a continuous-time Verilog-A model of the analog core.
``make model`` compiles it with OpenVAF to ``build/model/ladlux.osdi``.
Load it in ngspice with ``pre_osdi`` in a ``.control`` block, and place it
as a device whose name starts with N:

.. code-block:: text

   .control
   pre_osdi build/model/ladlux.osdi
   .endc
   .include parameters.inc
   nfe avdd 0 in_p in_n out_p out_n iref range ladlux_fit code=14

Its pins are those of the analog core (AVDD, AVSS, IN_P, IN_N, OUT_P,
OUT_N, IREF) and a RANGE input that selects the fast range above 0.6 V.
``code`` is the trim code. The model holds the RGC input resistance with
the pads' capacitance, the RGC current gain as a zero and a complex pole
pair, a two-pole closed-loop transimpedance for each range with the trim
law, the followers' gain, pole, output resistance and swing, the rejection
loop as an integrator, the input noise density of each range and the
supply current.

Its parameters come from block runs at one corner. The model bench writes
them as ``parameters.inc`` (a ``.model ladlux_fit`` card) in its run folder,
``build/signoff/.../spec/model/CORNER/model/``, and ``make model-report``
leaves the typical set in ``build/signoff/model_report``. The bench compares
the model with the transistors at the reset code in both ranges.

The model does not hold offset, mismatch, supply rejection, temperature
drift, start-up or the rejection loop's second pole. Its rejection corner
reads higher than the transistors' (7.65 kHz against 5.36 kHz at tt), and
ngspice's transient analysis makes no noise, so the eye adds a seeded noise
current sized from the fast range's noise density.

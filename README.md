# Ladlux

Ladlux is the analog front end of an infrared receiver for a microcontroller's
short-range optical port, on IHP SG13G2. A 2 pF photodiode is connected
directly across its two inputs, and two regulated-cascode (RGC) common-gate
stages sense its photocurrent differentially. A two-stage fully differential
shunt-feedback amplifier converts the current to a differential voltage of
100 kOhm (sensitive range) or 10 kOhm (fast range), and source followers drive
a 0.5 pF comparator load. An integrating error amplifier steers a rejection
pair at the inputs so that ambient light never reaches the amplifier. A 5-bit
trim word sets both feedback strings, and a small synchronous control block
sequences range and trim changes.

The circuit uses sg13_hv MOS, rhigh and rsil resistors and cap_cmim
capacitors, on a 3.0 to 3.6 V analog supply and a 1.2 V logic supply, from
-40 to 85 C.

```
            AVDD 3.0-3.6 V                                          DVDD 1.2 V
 IREF 10uA --> [bias] --> bias currents and references               CLK RST_N RANGE TRIM[4:0]
                                                                            |
 IN_P (PD cathode) --+--[rgc half P]--Y_P--+--[tia: 2-stage FD]--A_P--[outbuf]--> OUT_P
        |  2 pF      |                     |<--[fb_sens | fb_fast]--+             |
 IN_N (PD anode)  ---+--[rgc half N]--Y_N--+----------------------A_N--[outbuf]--> OUT_N
                     ^                                                            |
                     +--- rejection pair <-- VC --[erramp: OTA + C_int] <---------+
                          36 level shifters (lvlshift) <-- [ladlux_ctrl] (logic)
```

## Results

Every figure below comes from the last clean-clone run of `bash .ci/run`,
simulated by `signoff` with the bench named. In every whole-circuit row the
input core (rgc) is its extracted layout and every other block its
schematic; the table says "rgc extracted" for these. "tt" is 3.3 V and 27 C
unless a temperature is given. The whole table at every corner is written to
`build/signoff/ladlux/spec/table.md` by `make test`.

| Row | Limit | Worst figure | Run |
|---|---|---|---|
| function_typical: pulse height over nominal, both ranges | 0.9 to 1.1 | 0.9857 to 0.9889 | pulse, tt, rgc extracted |
| function_corners: the same at every corner, -40 and 85 C | 0.6 to 1.5 | 0.788 (fast_hot, -40 C) to 1.193 (slow_cold, -40 C) | pulse, all corners, rgc extracted |
| trim_sensitive: error after trim, 3.0 and 3.6 V | at most 2% | 0.78% (fast_hot, 3.6 V) | trim, all corners at 27 C, rgc extracted |
| trim_fast: fast range with the same code | at most 3% | 1.02% (fast_hot, 3.6 V) | trim, all corners at 27 C, rgc extracted |
| trim_step: largest step between adjacent codes, \|Z(c+1)/Z(c) - 1\| | at most 1.5% | 1.366% (fast_hot, 3.6 V) | trim, all corners at 27 C, rgc extracted |
| trim_span (own row): nominal inside the code span | at least 1% | 1.68% (fast_hot, 3.6 V) | trim, all corners at 27 C, rgc extracted |
| range_ratio (own row): fast over sensitive at the kept code | at most 1% | 0.32% (slow_cold, 3.6 V) | trim, all corners at 27 C, rgc extracted |
| gain_drift_cold (own row): trimmed gain, 27 C to -40 C, both ranges | -2% to +2% | -0.96% (fast_hot, 3.0 V) to +1.37% (slow_cold, 3.0 V) | trim, all corners, rgc extracted |
| gain_drift_hot (own row): trimmed gain, 27 C to 85 C, both ranges | -2% to +2% | -0.32% (slow_cold, 3.0 V) to +1.58% (fast_hot, 3.0 V) | trim, all corners, rgc extracted |
| untrimmed error at code 14 (reported) | none | -18.9% (fast_hot, 3.6 V) to +18.5% (slow_cold, 3.6 V), sensitive range | trim, all corners at 27 C, rgc extracted |
| drift_cold, drift_hot: the same drift, sensitive range (reported) | none | -0.96% to +1.24% at -40 C, -0.21% to +1.58% at 85 C | trim, all corners, rgc extracted |
| bandwidth_sensitive | at least 4 MHz | 10.55 MHz (slow_cold, -40 C) | ac, all corners, rgc extracted |
| bandwidth_fast | at least 30 MHz | 41.1 MHz (fast_hot, 85 C) | ac, all corners, rgc extracted |
| peaking_sensitive (own limit): over the 300 kHz value | at most 1 dB | 0.014 dB (fast_hot, 85 C) | ac, all corners, rgc extracted |
| peaking_fast (own limit): over the 300 kHz value | at most 1 dB | 0.60 dB (fast_hot, 85 C) | ac, all corners, rgc extracted |
| peaking_low (own row): near the rejection corner, 0 and 50 uA, reset code 14 | at most 1 dB | 0.27 dB (slow_cold, -40 C) | ambient, all corners, rgc extracted |
| noise: input noise 10 kHz to 4 MHz, 85 C | at most 6 pA/rtHz (stretch 4) | 2.40 pA/rtHz (fast_hot) | noise, all corners, rgc extracted |
| ambient_offset with 50 uA, reset code 14 | at most 20 mV | 1.31 mV (slow_cold, -40 C) | ambient, all corners, rgc extracted |
| ambient_offset_mismatch, 20 samples | at most 20 mV | 10.92 mV | offset, slow_cold, sample 14, rgc extracted |
| ambient_gain_loss with 50 uA, reset code 14 | at most 1 dB | 0.0067 dB (fast_hot, 85 C) | ambient, all corners, rgc extracted |
| rejection_corner, 0 and 50 uA, reset code 14 | at most 20 kHz | 9.25 kHz (fast_hot, -40 C) | ambient, all corners, rgc extracted |
| supply_rejection at 1 MHz, 20 samples | at least 35 dB | 46.5 dB | psrr, slow_cold, sample 5, rgc extracted |
| supply_rejection_100k (own row) at 100 kHz, 20 samples | at least 35 dB | 43.7 dB | psrr, slow_cold, sample 17, rgc extracted |
| supply_current, larger range | at most 3.0 mA | 1.65 mA | supply, tt, rgc extracted |
| stability_tia: transimpedance loop margin | at least 45 deg | 62.3 deg (fast_hot, 85 C) | stability, all corners, rgc extracted |
| stability_rejection: rejection loop margin | at least 45 deg | 84.2 deg (slow_cold, 85 C) | stability, all corners, rgc extracted |
| stability_cm: output CMFB and input CM servo, broken at their block pins | at least 45 deg | 65.0 deg (servo, sensitive range, tt, -40 C) | stability, all corners, rgc extracted |
| stability_rgc: both boosters broken together at XS_P and XS_N | at least 45 deg | 58.4 deg (fast_hot, 85 C) | stability, all corners, rgc extracted |
| startup_final_offset (own row): offset at the end of the record | at most 20 mV | 1.31 mV (slow_cold, -40 C) | startup, all corners, rgc extracted |
| startup: settling from the start of a 10 us supply ramp, RST_N released 19 us after it | at most 1000 us | 412.3 us (slow_cold, 85 C) | startup, all corners, rgc extracted |
| rejection_gm (rgc alone): rejection pair transconductance | 180 to 225 uS | 184.0 uS (fast_hot) to 211.7 uS (slow_cold) | rgc_gm, all corners, extracted |
| input_cap_balance (rgc alone): IN_P less IN_N, unpowered | within 2 fF | 0.089 fF | rgc_cap, all corners, extracted |
| model_bandwidth: model against transistors, reset code, both ranges | at most 10% | 4.67% (fast range, slow_cold: 58.29 against 55.69 MHz) | model, all corners, model and rgc extracted |
| model_rejection_corner (own row): the model's rejection corner, reset code 14 | at most 20 kHz | 8.19 kHz (fast_hot) | model, all corners, model |
| eye_stretch: model eye, fast range, 50 uA ambient, PRBS7 at 25 Mb/s | open (1) | open, 80.0 mV high (fast_hot) | model, all corners, model |
| logic_bench: self-checking bench and Icarus reset test | no failure | 0 failures | logic, Icarus |
| flow_slack: worst setup and hold slack, slow and fast, 5% derate | at least 0 ns | 0.187 ns (hold, fast) | flow, OpenROAD routed |
| flow_violations: routing, antenna, slew, capacitance and fanout | none | 0 | flow, OpenROAD routed |

The trim step is read between adjacent codes as |Z(c+1)/Z(c) - 1|, because
the taps follow a geometric law. Read that way, the earlier linear strings
gave 1.28% to 1.35% (trim bench, tt, slow_cold and fast_hot). The earlier
figure of 1.26% in this table was read against nominal, and read against
nominal the geometric strings would give about 2.0% at slow_cold, where the
part trims near code 0 and its top codes lie far above nominal. Against the
earlier strings read the same way, the step has lost about a tenth of its
margin; against the earlier table's 1.26%, it has lost 44%, more than the
quarter that the other rows keep.

The ambient and model benches hold every corner at the reset code 14, not
at the code that the trim procedure keeps, so their rows are the untrimmed
part's. The rejection loop's gain, and with it the rejection corner, scales
with the transimpedance at the kept code, by about 1.0135 a code (trim_step),
so a trimmed part's corner lies higher than the row's by that factor for
each code that it keeps above 14, and lower for each code below. The start-up
row counts from the start of the startup bench's 10 us ramp of AVDD and DVDD
and holds for such a ramp only; a slower ramp has not been simulated, and
the front end settles later after it.

The four planted faults are caught (faults check of the same run): a stray
plate on IN_P reads 6.42 fF on input_cap_balance (rgc_cap, extracted), the
servo's compensation capacitor moved to its mirror node reads 26.3 deg on
stability_cm (stability, tt, -40 C, rgc extracted), the error amplifier's
degeneration drawn at a tenth of its length moves the model's rejection corner
to 26.5 to 31.1 kHz (model, all corners, model_rejection_corner), and a tap
change that opens the old tap before it closes the new one gives 554 failures
on logic_bench (logic, Icarus).

Rows that are not met yet, and parts that are not built yet, are listed with
their reasons in `signoff/pending`, which CI prints. Every row of the
specification is built and met; the list holds one row of the project's own,
ci:cpu_minutes, CI's time over 200 CPU-minutes (see Using it). The
datasheet, `doc/datasheet.rst`, gives these figures as minimum, typical and
maximum, with the main curves.

![Pulse response](doc/pulse.png)

The plot is the pulse bench at tt (rgc extracted, reset code, logic in the
loop) of the clean-clone run above:
1 uA for 400 ns in the sensitive range, then 10 uA in the fast range after a
range change. `doc/gmid.png` holds the gm/ID tables the devices were sized
from (`make gmid`).

## Drawn core

The input core, rgc (both RGC halves and the rejection pair with its rsil
degeneration), is drawn by `layout/rgc.py`, which places the kit's PCells one
at a time. The common-gate pair, the boosters, the sinks, the PMOS sources at
Y and the rejection pair are each a row of four units a device in ABBA order
with a dummy at each end, the two rsil resistors are interleaved in eight
segments each, and the two 1.5 pF booster capacitors sit side by side. The
N half is the mirror image of the P half. The core is 105.4 um by 206.1 um.

![rgc layout](doc/rgc_layout.png)

`signoff/rgc.toml` signs the core off on its own, at the corners of
`signoff/rgc.limits.toml`, with the kit's DRC, an LVS match and a
capacitance-only extraction (583 fF of wiring). Its two rows are the
rejection pair's transconductance (rgc_gm bench, 180 to 225 uS, 184.0 uS
extracted at fast_hot) and the input capacitance balance with the block
unpowered (rgc_cap bench, within 2 fF, 0.089 fF extracted at slow_cold). A
stray plate on IN_P, which passes DRC and LVS, is planted as a fault
(`tests/faults/in_p_plate.patch`) and reads 6.42 fF on the balance row.
`signoff/ladlux.toml` gives rgc its layout, so every whole-circuit row
simulates the extracted core with the other blocks from their schematics.
Against a run with every block from its schematic, extraction moved two rows
by more than a tenth of their margin: ambient_offset_mismatch (6.55 to
11.06 mV, offset, slow_cold) and rejection_gm (187.2 to 184.0 uS, rgc_gm,
fast_hot). `doc/failures.rst` gives their causes.

## Temperature drift

Each feedback string is about 34% rsil, 53% rhigh and 13% MOS switches at
the reset code. rsil's coefficient of about +3100 ppm/K and the switches'
+1300 to +1700 ppm/K (scripts/string_sizing.py, tt, ss and ff, 3.0 to
3.6 V) are cancelled by rhigh's -2300 ppm/K, and every one of the 31 tap
segments has the zero-coefficient mix of 43% rsil, so the string keeps its
coefficient at every code. The taps follow a geometric law: each code
multiplies the transimpedance by 1.0135, and codes 0 to 31 span 1.52, which
covers the +/-19% spread of the mix over the resistor corners.

The trim corrects the process spread at 27 C. The trimmed transimpedance then
moves by -0.96% (fast_hot) to +1.37% (slow_cold) at -40 C and by -0.32%
(slow_cold) to +1.58% (fast_hot) at 85 C, in both ranges, at 3.0 and 3.6 V
(trim bench, rgc extracted). At tt the change has the same sign at both
ends, +0.17% to +0.43% at -40 C and +0.40% to +0.54% at 85 C, as rhigh's
second-order coefficient gives.

## Sign-off notes

These are behaviours of `signoff` seen while the core was drawn and the
crossings were run. None of them leaves a check open.

- LVS compares the drawn length of rsil resistors within 1% (a rejection
  resistor drawn 424 um long against 440 um failed LVS), although
  `signoff help drawn` says that resistor bodies are not compared. A
  resistor drawn short is therefore an LVS error, and the planted layout
  fault is a stray plate that only the balance row sees.
- A row's `at` temperature replaces the temperature of a corner given with
  `--corner`, and a row held at tt alone is run at the corner given. The
  crossings configuration therefore copies each row without `at`, and
  `doc/crossings.rst` marks the tt-only rows not applicable.
- `signoff sim -j1` still runs a command bench beside a deck, so
  `make crossings` starts one `signoff sim` for each bench and crossing.

## Using it

You need these tools on the PATH: `signoff` (the project's sign-off command,
which the project needs for every check), ngspice 45 with d_cosim and the
Icarus shim, Icarus Verilog, OpenVAF, Yosys and OpenROAD with
OpenROAD-flow-scripts in `$FLOW_HOME`, Python 3 with pytest, NumPy and
Matplotlib, a Python with the KLayout module in `$PYTHON_EXE`, and the IHP
SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Python packages and
checks for the rest.

| Command | What it does |
|---|---|
| `make demo` | runs the pulse bench of the whole front end, with its logic, at typical, prints its figures and writes `build/demo/pulse.png` |
| `make logic` | runs the self-checking bench and the reset test of the control logic in Icarus and prints their failures |
| `make test` | runs the Python tests, checks the generated files, builds the logic and the layout, and runs `signoff run` on every configuration in `signoff/`, side by side |
| `make layout` | draws the input core with the kit's PCells into `build/gds/rgc.gds` and plots it to `doc/rgc_layout.png` |
| `make crossings` | runs the shortest whole-circuit benches at the crossings of the corners (outside CI, about 10 minutes at `CROSSING_JOBS=6`) and writes `doc/crossings.rst` |
| `make model` | compiles the Verilog-A model `model/ladlux.va` with OpenVAF into `build/model/ladlux.osdi` |
| `make model-report` | runs the model bench at tt, then the model over 20 periods of PRBS7, and plots the eye to `doc/eye.png` (outside CI, about a minute) |
| `make flow` | runs the control logic through the stock OpenROAD flow at the slow and fast corners and prints its slack and violations |
| `make curves` | runs the datasheet's curve benches at tt and plots them to `doc/*.png` (outside CI, about 6 minutes) |
| `make gmid` | sweeps the gm/ID tables of sg13_hv NMOS and PMOS and writes `doc/gmid.png` |
| `make generated` | rewrites the generated netlists (`netlist/fb_*.sp`, `benches/core_probed.inc`) |

Only `SIGNOFF PASS`, the last line of `signoff run`, is a sign-off. While rows
that signoff checks stand in `signoff/pending` the verdict is `SIGNOFF OPEN`.
The last clean-clone `bash .ci/run` (commit 618687f, with an empty HOME, on an
idle machine of 8 cores) ended `SIGNOFF PASS` for both `signoff/ladlux.toml` and
`signoff/rgc.toml`, which run side by side. It took 25.4 minutes of wall time
and 177.6 CPU-minutes (the user time of the whole `.ci/run`); its faults
check took 193 s. Every row figure in the table above is that run's. The
same circuit, benches and rows read differently on other days and machines:
217.3 CPU-minutes and 30.6 minutes of wall time (commit 80a129f, idle machine of 8
cores), 212.3 and 239.1 CPU-minutes on that machine while other simulations
shared it (80a129f and 7238cd6), and 167.5 CPU-minutes (commit b054062, with
the offset and psrr benches' older run layout) on the machine of an earlier
day. The row figures of those three earlier runs agree to 0.1%, and this run
gives every figure of the table to its printed digits. Since one of those runs
is over the 200 CPU-minutes that keep CI within its 120 minutes on a machine
of 2 cores, and the user time moves by more than a fifth between machines, the
budget stands open in `signoff/pending` as the project's own row
`ci:cpu_minutes`, which no sign-off check reads. By the run folders' file
times of the 80a129f run (wall time of each ngspice process, so only an
estimate of the shares), the start-up bench (24 power-ups of 1.5 ms) takes
about 27% of the simulation, the trim bench (about 34 analyses a range at
each corner and supply) 20%, the offset bench 16%, and the stability and
psrr benches 12% each.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block, and `ladlux_core.sp`, the analog top with the estimated loads of the pads and of the routes between blocks |
| `layout/` | `rgc.py`, the KLayout script that draws the input core, and its plot script |
| `rtl/` | `ladlux_ctrl.sv`, the control logic, and its d_cosim wrapper |
| `model/` | `ladlux.va`, the behavioural model of the analog core |
| `flow/` | the OpenROAD flow configuration, constraints and script of the control logic |
| `curves/` | the configuration of the datasheet's curve benches, run by `make curves` |
| `benches/` | the ngspice decks of every row, their fixtures, and the gm/ID sweep |
| `ladlux/` | the production trim procedure, the command benches that run it with ngspice as the tester, the model bench and the logic bench |
| `signoff/` | the sign-off configurations of the front end and of the drawn core, the specification's limits and the pending list |
| `crossings/` | the configuration of the corner crossings, run by `make crossings` outside CI |
| `doc/` | the datasheet, the design review, the design failures met, and plots |
| `tests/` | the Python tests, their inputs, the testbenches of the control logic (`tests/logic/`), and the planted faults (`tests/faults/`) |

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| AVDD, AVSS | supply | 3.0 to 3.6 V | analog supply and ground |
| DVDD | supply | 1.08 to 1.32 V | control logic and level-shifter inputs |
| IN_P, IN_N | input | 0.9 to 1.4 V | photodiode cathode and anode |
| OUT_P, OUT_N | output | CM near 0.9 V | differential output into a 0.5 pF comparator load |
| IREF | input | 10 uA sunk | bias reference |
| CLK, RST_N | input | DVDD logic | control clock (up to 50 MHz) and active-low reset |
| RANGE | input | DVDD logic | 0 selects the sensitive range, 1 the fast range |
| TRIM[4:0] | input | DVDD logic | trim code; reset holds code 14 |

`ladlux_core` is the analog part. Its control inputs are the 36 outputs of
`ladlux_ctrl` (32 tap lines, two range switches, the integrator preset and the
error amplifier's range bit), each driven at DVDD through about 1 kOhm. In the
pulse and start-up benches the logic runs in Icarus through d_cosim; the
other benches hold the lines static from DVDD-level sources through the same
resistance.

## Trim

The production procedure (`ladlux/trim.py`) measures the differential
transimpedance in the sensitive range with a 300 kHz test current at 27 C and
3.3 V, starting at code 14. Each code multiplies the transimpedance by 1.0135
(the trim table), so the first reading predicts the code, which is read next.
Each reading is repeated, and a reading that is not finite or lies outside 60
to 140% of nominal fails the part. The code is then stepped until the error
changes sign and the closer of the two codes is kept. An end code is kept when
the target lies beyond it, and the part fails when the kept error exceeds
1.5%. The trim and ac benches run this same procedure with ngspice as the
tester.

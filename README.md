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

Every figure below is from the schematic (no layout is drawn yet), simulated
by `signoff` with the bench named, in the last full run of `signoff run` on a
clean clone unless the row says otherwise. "tt" is 3.3 V and 27 C unless a
temperature is given. The whole table at every corner is written to
`build/signoff/ladlux/spec/table.md` by `make test`.

| Row | Limit | Worst figure | Run |
|---|---|---|---|
| function_typical: pulse height over nominal, both ranges | 0.9 to 1.1 | 0.9999 to 1.0001 | pulse, tt, schematic |
| function_corners: the same at every corner, -40 and 85 C | 0.6 to 1.5 | 0.739 (fast_hot, -40 C) to 1.272 (slow_cold, 85 C) | pulse, all corners, schematic |
| trim_sensitive: error after trim, 3.0 and 3.6 V | at most 2% | 0.40% (fast_hot, 3.6 V) | trim, all corners at 27 C, schematic |
| trim_fast: fast range with the same code | at most 3% | 0.24% (fast_hot, 3.0 V) | trim, all corners at 27 C, schematic |
| trim_step: largest step between codes | at most 1.5% | 1.27% (slow_cold, 3.0 V) | trim, all corners at 27 C, schematic |
| trim_span (own row): nominal inside the code span | at least 1% | 1.05% (slow_cold, 3.0 V) | trim, all corners at 27 C, schematic |
| range_ratio (own row): fast over sensitive at the kept code | at most 1% | 0.47% (fast_hot, 3.6 V) | trim, all corners at 27 C, schematic |
| untrimmed error at code 13 (reported) | none | -15.8% (fast_hot, 3.6 V) to +15.4% (slow_cold, 3.0 V), sensitive range | trim, all corners at 27 C, schematic |
| drift of the trimmed gain to -40 / 85 C (reported) | none | -13.7% (fast_hot) to -9.6% (slow_cold) at -40 C, +8.7% (slow_cold) to +12.1% (fast_hot) at 85 C | trim, all corners, schematic |
| bandwidth_sensitive | at least 4 MHz | 11.1 MHz | ac, slow_cold, 85 C, schematic |
| bandwidth_fast | at least 30 MHz | 46.8 MHz | ac, slow_cold, 85 C, schematic |
| noise: input noise 10 kHz to 4 MHz, 85 C | at most 6 pA/rtHz (stretch 4) | 2.46 pA/rtHz | noise, fast_hot, 85 C, schematic |
| ambient_offset with 50 uA | at most 20 mV | 0.26 mV | ambient, slow_cold, 85 C, schematic |
| ambient_offset_mismatch, 20 samples | at most 20 mV | 6.55 mV | offset, slow_cold, sample 5, schematic |
| ambient_gain_loss with 50 uA | at most 1 dB | 0.0011 dB | ambient, slow_cold, -40 C, schematic |
| rejection_corner, 0 and 50 uA | at most 20 kHz | 7.07 kHz | ambient, fast_hot, -40 C, schematic |
| supply_rejection at 1 MHz, 20 samples | at least 35 dB | 48.9 dB | psrr, slow_cold, sample 12, schematic |
| supply_current, larger range | at most 3.0 mA | 1.64 mA | supply, tt, schematic |
| stability_tia: transimpedance loop margin | at least 45 deg | 58.8 deg (fast range, fast_hot, 85 C) | stability, all corners, schematic |
| stability_rejection: rejection loop margin | at least 45 deg | 52.1 deg (fast range, 0 uA, fast_hot, 85 C) | stability, all corners, schematic |
| stability_cm, stability_rgc | at least 45 deg | not measured by the bench yet (see signoff/pending) | |
| startup_final_offset (own row): offset at the end of the record | at most 20 mV | 0.43 mV (slow_cold, -40 C) | startup, all corners, schematic |
| startup: settling after power-up | at most 1000 us | 217.8 us (slow_cold, -40 C) | startup, all corners, schematic |
| model_bandwidth, eye_stretch, logic_bench, flow_slack, flow_violations | | not built yet (see signoff/pending) | |

Rows that are not met yet, and parts that are not built yet, are listed with
their reasons in `signoff/pending`, which CI prints.

![Pulse response](doc/pulse.png)

The plot is the pulse bench at tt (schematic, reset code, logic in the loop):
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

## Temperature drift

The trimmed transimpedance follows temperature: it falls by 9.7% (slow_cold)
to 13.8% (fast_hot) at -40 C and rises by 8.8% (slow_cold) to 12.1%
(fast_hot) at 85 C (trim bench, 27 C trim, sensitive range, schematic
strings). About two thirds of each feedback string is rsil, whose
coefficient is about +3100 ppm/K, and the rhigh share does not cancel it.
The trim corrects the process spread at 27 C only, so the drift is in
addition to the trim error.

## Using it

You need these tools on the PATH: `signoff` (the project's sign-off command,
which the project needs for every check), ngspice 45 with d_cosim and the
Icarus shim, Icarus Verilog, Python 3 with pytest, NumPy and Matplotlib, a
Python with the KLayout module in `$PYTHON_EXE`, and the IHP SG13G2 kit under
`$PDK_ROOT`. `.ci/run` installs the Python packages and checks for the rest.

| Command | What it does |
|---|---|
| `make demo` | runs the pulse bench of the whole front end, with its logic, at typical, prints its figures and writes `build/demo/pulse.png` |
| `make test` | runs the Python tests, checks the generated files, builds the logic and the layout, and runs `signoff run` on every configuration in `signoff/`, side by side |
| `make layout` | draws the input core with the kit's PCells into `build/gds/rgc.gds` and plots it to `doc/rgc_layout.png` |
| `make crossings` | runs the shortest whole-circuit benches at the crossings of the corners (outside CI, about 10 minutes at `CROSSING_JOBS=6`) and writes `doc/crossings.rst` |
| `make gmid` | sweeps the gm/ID tables of sg13_hv NMOS and PMOS and writes `doc/gmid.png` |
| `make generated` | rewrites the generated netlists (`netlist/fb_*.sp`, `benches/core_probed.inc`) |

Only `SIGNOFF PASS`, the last line of `signoff run`, is a sign-off. While rows
stand in `signoff/pending` the verdict is `SIGNOFF OPEN`. The last clean-clone
`bash .ci/run` took 28 minutes on 8 cores and ended `SIGNOFF OPEN`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `netlist/` | one SPICE subcircuit a block, and `ladlux_core.sp`, the analog top with the estimated loads of the pads and of the routes between blocks |
| `layout/` | `rgc.py`, the KLayout script that draws the input core, and its plot script |
| `rtl/` | `ladlux_ctrl.sv`, the control logic, and its d_cosim wrapper |
| `benches/` | the ngspice decks of every row, their fixtures, and the gm/ID sweep |
| `ladlux/` | the production trim procedure and the command benches that run it with ngspice as the tester |
| `signoff/` | the sign-off configurations of the front end and of the drawn core, the specification's limits and the pending list |
| `crossings/` | the configuration of the corner crossings, run by `make crossings` outside CI |
| `doc/` | the design review, the design failures met, and plots |
| `tests/` | the Python tests, their inputs, and the planted faults (`tests/faults/`) |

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
| TRIM[4:0] | input | DVDD logic | trim code; reset holds code 13 |

`ladlux_core` is the analog part. Its control inputs are the 36 outputs of
`ladlux_ctrl` (32 tap lines, two range switches, the integrator preset and the
error amplifier's range bit), each driven at DVDD through about 1 kOhm. In the
pulse and start-up benches the logic runs in Icarus through d_cosim; the
other benches hold the lines static from DVDD-level sources through the same
resistance.

## Trim

The production procedure (`ladlux/trim.py`) measures the differential
transimpedance in the sensitive range with a 300 kHz test current at 27 C and
3.3 V, starting at code 13. Each reading is repeated, and a reading that is not
finite or lies outside 60 to 140% of nominal fails the part. The code is
stepped until the error changes sign and the closer of the two codes is kept.
An end code is kept when the target lies beyond it, and the part fails when the
kept error exceeds 1.5%. The trim and ac benches run this same procedure with
ngspice as the tester.

Ladlux pulse response with its control logic, both ranges
.include $ROOT/netlist/ladlux_core.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/ctrl_cosim.inc
.include $ROOT/benches/frontend_logic.inc

* supplies and reference
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.2
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 0.2
iref avdd iref 10u
rref avdd iref 100meg

* control inputs
* Reset ends at 30 us and the range pin selects the fast range at 45 us. The
* 10 MHz clock runs in two bursts, around each of them; the two pulse sources in
* series never overlap, so together they are one clock that stops in between.
* Reset is asynchronous, so the clock is only needed once it ends.
* Every clock edge cuts the time step, so each burst is only a few edges longer
* than the logic needs: the preset ends on the 6th of the first 10 edges, and
* the range change ends on the 9th of the second 12.
vclk1 clk_src clk_mid pulse(0 {dvdd} 29.85u 2n 2n 48n 100n 10)
vclk2 clk_mid 0 pulse(0 {dvdd} 44.85u 2n 2n 48n 100n 12)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 30u 0 30.002u {dvdd})
rrst rst_src rst_n 100
vrange range_src 0 pwl(0 0 45u 0 45.002u {dvdd})
rrange range_src range 100
* The trim pins hold the reset code, 14.
vtrim1 trim_one 0 {dvdd}
rtrim0 0 trim0 100
rtrim1 trim_one trim1 100
rtrim2 trim_one trim2 100
rtrim3 trim_one trim3 100
rtrim4 0 trim4 100

* front end, photodiode and comparator load
xfe avdd dvdd in_p in_n out_p out_n iref clk rst_n range trim0 trim1 trim2 trim3 trim4 frontend_logic
xpd in_p in_n pd_k pd_a photodiode
* 1 uA for 400 ns in the sensitive range, 10 uA for 400 ns in the fast range, 2 ns edges
ipd pd_k pd_a pwl(0 0 40u 0 40.002u 1u 40.402u 1u 40.404u 0 55u 0 55.002u 10u 55.402u 10u 55.404u 0)
cload out_p out_n 0.5p

* time points at the edges of the measurement windows
* The step grows to 500 ns where nothing moves, and a window with no time point fails its measure.
vmark mark 0 pwl(0 0 39.7u 0 39.99u 0 40.25u 0 40.39u 0 54.7u 0 54.99u 0 55.25u 0 55.39u 0)

.control
set num_threads=1
* The default solver: with KLU the operating point failed at slow_cold, -40 C
* (gmin and source stepping and the transient op), where the default solver
* finds it in one dynamic gmin stepping.
save v(out_p) v(out_n)
* 10 ns print step; the time step may grow to 500 ns where nothing moves.
tran 10n 56u 0 500n
let vdiff = v(out_p)-v(out_n)

* pulse heights against the level just before each pulse
meas tran base_s avg vdiff from=39.7u to=39.99u
meas tran top_s avg vdiff from=40.25u to=40.39u
meas tran base_f avg vdiff from=54.7u to=54.99u
meas tran top_f avg vdiff from=55.25u to=55.39u
let ratio_s = (top_s - base_s)/(1u*100k)
let ratio_f = (top_f - base_f)/(10u*10k)
echo "height_ratio = $&ratio_s"
echo "height_ratio = $&ratio_f"

* waveform for the datasheet plot
let time_us = time*1e6
let vdiff_mv = vdiff*1000
wrdata pulse_wave.txt vdiff_mv
.endc
.end

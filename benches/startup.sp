Ladlux power-up settling with its control logic, one range and ambient level
.include $ROOT/netlist/ladlux_core.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/ctrl_cosim.inc
.include $ROOT/benches/frontend_logic.inc
.param fast=0 iamb=0

* supplies ramp from zero in 10 us, starting at 1 us
vavdd avdd_src 0 pwl(0 0 1u 0 11u {vdd})
ravdd avdd_src avdd 0.2
vdvdd dvdd_src 0 pwl(0 0 1u 0 11u {dvdd})
rdvdd dvdd_src dvdd 0.2
iref avdd iref 10u
rref avdd iref 100meg

* control inputs
* Reset ends at 30 us. Reset is asynchronous, so a 2 MHz clock runs only from
* 29.5 us to 36 us and then stops, once the state has settled. Every clock edge
* cuts the time step, so the burst is only a few edges longer than the logic
* needs: the range change of the fast cases ends on the 10th of 14 edges.
vclk clk_src 0 pulse(0 {dvdd} 29.55u 2n 2n 248n 500n 14)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 30u 0 30.002u {dvdd})
rrst rst_src rst_n 100
vrange range_src 0 pwl(0 0 1u 0 11u {dvdd*fast})
rrange range_src range 100
vtrim1 trim_one 0 pwl(0 0 1u 0 11u {dvdd})
rtrim0 0 trim0 100
rtrim1 trim_one trim1 100
rtrim2 trim_one trim2 100
rtrim3 trim_one trim3 100
rtrim4 0 trim4 100

* front end, photodiode with ambient light from the start, comparator load
xfe avdd dvdd in_p in_n out_p out_n iref clk rst_n range trim0 trim1 trim2 trim3 trim4 frontend_logic
xpd in_p in_n pd_k pd_a photodiode
ipd pd_k pd_a dc {iamb}
cload out_p out_n 0.5p

.control
set num_threads=1
* The default solver: with KLU the sensitive power-up at slow_cold, -40 C stopped on
* a time step too small during the supply ramp.
save v(out_p) v(out_n)
let record = 1.5e-3
let ramp = 1e-6
* The step may grow to 5 us where nothing moves, so the settling time is read to within 5 us.
tran 2u 1.5m 0 5u uic
let vdiff = v(out_p)-v(out_n)
let vabs = abs(vdiff)
let vcm = (v(out_p)+v(out_n))/2
let nlast = length(vdiff)-1
let dend = vabs[nlast]
let cmend = vcm[nlast]
let cmdev = abs(vcm-cmend)

* last excursion of the differential output beyond 20 mV, and of the CM beyond 20 mV of its end value
let tdiff = vecmax(time*(vabs gt 0.02))
let tcm = vecmax(time*(cmdev gt 0.02))
let settle = (tdiff + tcm + abs(tdiff - tcm))/2 - ramp
* A record that ends off its operating point has not settled at all.
if dend > 0.02
  let settle = record - ramp
end
if cmend < 0.6
  let settle = record - ramp
end
if cmend > 1.2
  let settle = record - ramp
end
let settle_us = settle*1e6
let final_offset_mv = dend*1000
echo "settle_us = $&settle_us"
echo "final_offset_mv = $&final_offset_mv"
.endc
.end

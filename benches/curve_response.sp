Ladlux closed-loop transimpedance against frequency, both ranges, reset code 14
.include $ROOT/netlist/ladlux_core.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static_ctrl.inc
.include $ROOT/benches/frontend_static.inc
.param code=14 fast=0 preset=0 iamb=0

* supplies and reference
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.2
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 0.2
iref avdd iref 10u
rref avdd iref 100meg

* front end, photodiode and comparator load
xfe avdd dvdd in_p in_n out_p out_n iref frontend
xpd in_p in_n pd_k pd_a photodiode
ipd pd_k pd_a dc {iamb} ac 1
cload out_p out_n 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n)
let dv = @vdvdd[dc]

* sensitive range
ac dec 20 1k 1g
let zt_db = db(v(out_p)-v(out_n))
meas ac mid_db find zt_db at=300k
let edge = zt_db - mid_db + 3
meas ac f_low when edge=0 rise=1
meas ac f_high when edge=0 fall=last
let f_low_khz = f_low/1e3
let f_high_mhz = f_high/1e6
meas ac bump_top max zt_db from=1k to=300k
meas ac crest_top max zt_db from=300k to=1g
let bump_db = bump_top - mid_db
let peak_db = crest_top - mid_db
echo "zt_mid_db = $&mid_db"
echo "f_low_khz = $&f_low_khz"
echo "f_high_mhz = $&f_high_mhz"
echo "bump_db = $&bump_db"
echo "peak_db = $&peak_db"
wrdata response_sensitive.txt zt_db

* fast range
alter v.xfe.xctl.vcrs dc=0
alter v.xfe.xctl.vcrf dc=$&dv
alter v.xfe.xctl.vcof dc=$&dv
ac dec 20 1k 1g
let zt_db = db(v(out_p)-v(out_n))
meas ac mid_db find zt_db at=300k
let edge = zt_db - mid_db + 3
meas ac f_low when edge=0 rise=1
meas ac f_high when edge=0 fall=last
let f_low_khz = f_low/1e3
let f_high_mhz = f_high/1e6
meas ac bump_top max zt_db from=1k to=300k
meas ac crest_top max zt_db from=300k to=1g
let bump_db = bump_top - mid_db
let peak_db = crest_top - mid_db
echo "zt_mid_db = $&mid_db"
echo "f_low_khz = $&f_low_khz"
echo "f_high_mhz = $&f_high_mhz"
echo "bump_db = $&bump_db"
echo "peak_db = $&peak_db"
wrdata response_fast.txt zt_db
.endc
.end

Ladlux ambient light rejection, both ranges, 0 and 50 uA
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
save v(out_p) v(out_n)

* the DVDD level for the control lines
let dv = @vdvdd[dc]

* The rejection loop's peak is read from the bottom of each sweep up to the 1 MHz
* reference, over the reference.
* sensitive range, 0 ambient, as the netlist sets it
ac dec 20 100 100meg
let gd = db(v(out_p)-v(out_n))
meas ac g_s0 find gd at=1meg
set gain_s0 = $&g_s0
meas ac pk_s0 max gd from=100 to=1meg
let peak_s0 = pk_s0 - g_s0
echo "peak_low_db = $&peak_s0"
let gl = gd - g_s0 + 3
meas ac fl_s0 when gl=0 rise=1
let f_s0 = fl_s0/1000
echo "f_low_khz = $&f_s0"

* sensitive range, 50u ambient
alter ipd dc=50e-6
op
let off_s50 = abs(v(out_p)-v(out_n))*1000
echo "offset_mv = $&off_s50"
ac dec 20 100 100meg
let gd = db(v(out_p)-v(out_n))
meas ac g_s50 find gd at=1meg
set gain_s50 = $&g_s50
meas ac pk_s50 max gd from=100 to=1meg
let peak_s50 = pk_s50 - g_s50
echo "peak_low_db = $&peak_s50"
let gl = gd - g_s50 + 3
meas ac fl_s50 when gl=0 rise=1
let f_s50 = fl_s50/1000
echo "f_low_khz = $&f_s50"

* in-band gain change with 50 uA of ambient light, as a magnitude
let loss_s = abs($gain_s0 - $gain_s50)
echo "gain_loss_db = $&loss_s"

* fast range, 0 ambient: the static control lines change without parsing the circuit again
alter ipd dc=0
alter v.xfe.xctl.vcrs dc=0
alter v.xfe.xctl.vcrf dc=$&dv
alter v.xfe.xctl.vcof dc=$&dv
ac dec 20 100 100meg
let gd = db(v(out_p)-v(out_n))
meas ac g_f0 find gd at=1meg
set gain_f0 = $&g_f0
meas ac pk_f0 max gd from=100 to=1meg
let peak_f0 = pk_f0 - g_f0
echo "peak_low_db = $&peak_f0"
let gl = gd - g_f0 + 3
meas ac fl_f0 when gl=0 rise=1
let f_f0 = fl_f0/1000
echo "f_low_khz = $&f_f0"

* fast range, 50u ambient
alter ipd dc=50e-6
op
let off_f50 = abs(v(out_p)-v(out_n))*1000
echo "offset_mv = $&off_f50"
ac dec 20 100 100meg
let gd = db(v(out_p)-v(out_n))
meas ac g_f50 find gd at=1meg
set gain_f50 = $&g_f50
meas ac pk_f50 max gd from=100 to=1meg
let peak_f50 = pk_f50 - g_f50
echo "peak_low_db = $&peak_f50"
let gl = gd - g_f50 + 3
meas ac fl_f50 when gl=0 rise=1
let f_f50 = fl_f50/1000
echo "f_low_khz = $&f_f50"

* in-band gain change with 50 uA of ambient light, as a magnitude
let loss_f = abs($gain_f0 - $gain_f50)
echo "gain_loss_db = $&loss_f"
.endc
.end

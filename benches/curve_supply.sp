Ladlux supply rejection against frequency, both ranges, reset code 14
.include $ROOT/netlist/ladlux_core.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static_ctrl.inc
.include $ROOT/benches/frontend_static.inc
.param code=14 fast=0 preset=0 iamb=0

* supplies and reference
vavdd avdd_src 0 dc {vdd} ac 1
ravdd avdd_src avdd 0.2
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 0.2
iref avdd iref 10u
rref avdd iref 100meg

* front end, photodiode and comparator load
xfe avdd dvdd in_p in_n out_p out_n iref frontend
xpd in_p in_n pd_k pd_a photodiode
ipd pd_k pd_a dc {iamb} ac 0
cload out_p out_n 0.5p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n)
let dv = @vdvdd[dc]

* sensitive range
ac dec 20 1k 100meg
let rejection_db = -db(v(out_p)-v(out_n))
meas ac at_100k find rejection_db at=100k
meas ac at_1meg find rejection_db at=1meg
echo "psrr_100k_db = $&at_100k"
echo "psrr_1meg_db = $&at_1meg"
wrdata supply_sensitive.txt rejection_db

* fast range
alter v.xfe.xctl.vcrs dc=0
alter v.xfe.xctl.vcrf dc=$&dv
alter v.xfe.xctl.vcof dc=$&dv
ac dec 20 1k 100meg
let rejection_db = -db(v(out_p)-v(out_n))
meas ac at_100k find rejection_db at=100k
meas ac at_1meg find rejection_db at=1meg
echo "psrr_100k_db = $&at_100k"
echo "psrr_1meg_db = $&at_1meg"
wrdata supply_fast.txt rejection_db
.endc
.end

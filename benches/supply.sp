Ladlux supply current, both ranges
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
ipd pd_k pd_a dc {iamb} 
cload out_p out_n 0.5p

.control
set num_threads=1
save i(vavdd) i(vdvdd)

* sensitive range
alterparam fast=0
reset
tran 10n 4u
meas tran ia_s avg i(vavdd) from=2u to=4u
meas tran id_s avg i(vdvdd) from=2u to=4u
let idd_s = -(ia_s + id_s)*1000
echo "idd_ma = $&idd_s"

* fast range
alterparam fast=1
reset
tran 10n 4u
meas tran ia_f avg i(vavdd) from=2u to=4u
meas tran id_f avg i(vdvdd) from=2u to=4u
let idd_f = -(ia_f + id_f)*1000
echo "idd_ma = $&idd_f"
.endc
.end

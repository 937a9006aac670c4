Ladlux supply rejection at 100 kHz and 1 MHz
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
save v(out_p) v(out_n)

* the DVDD level for the control lines
let dv = @vdvdd[dc]

* sweep the sensitive range, as the netlist sets it
ac dec 1 100k 1meg
let psrr = -db(v(out_p)-v(out_n))
meas ac psrr_s find psrr at=1meg
meas ac psrr_s100k find psrr at=100k
echo "psrr_db = $&psrr_s"
echo "psrr_100k_db = $&psrr_s100k"

* fast range: the static control lines change without parsing the circuit again
alter v.xfe.xctl.vcrs dc=0
alter v.xfe.xctl.vcrf dc=$&dv
alter v.xfe.xctl.vcof dc=$&dv

* sweep the fast range
ac dec 1 100k 1meg
let psrr = -db(v(out_p)-v(out_n))
meas ac psrr_f find psrr at=1meg
meas ac psrr_f100k find psrr at=100k
echo "psrr_db = $&psrr_f"
echo "psrr_100k_db = $&psrr_f100k"
.endc
.end

Ladlux input noise, sensitive range, no ambient light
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
* The noise analysis solves its own operating point.
noise v(out_p,out_n) ipd dec 20 10k 4meg

* rms input noise current over the band, as a density
setplot noise2
let in_avg = inoise_total/sqrt(4meg-10k)*1e12
echo "in_avg_pa = $&in_avg"
.endc
.end

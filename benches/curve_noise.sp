Ladlux input noise current density, both ranges, reset code 14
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
let dv = @vdvdd[dc]

* sensitive range
* Each noise analysis solves its own operating point. The second one gives the
* band total, because inoise_total spans its whole sweep. 1 MHz is point 40 of
* the spectrum, and ngspice's meas does not read noise plots.
noise v(out_p,out_n) ipd dec 20 10k 100meg
setplot noise1
let density_pa = inoise_spectrum*1e12
let at_1meg = density_pa[40]
echo "density_1meg_pa = $&at_1meg"
wrdata noise_sensitive.txt density_pa
noise v(out_p,out_n) ipd dec 20 10k 4meg
setplot noise4
let band_pa = inoise_total/sqrt(4meg-10k)*1e12
echo "band_rms_pa = $&band_pa"

* fast range
alter v.xfe.xctl.vcrs dc=0
alter v.xfe.xctl.vcrf dc=$&dv
alter v.xfe.xctl.vcof dc=$&dv
noise v(out_p,out_n) ipd dec 20 10k 100meg
setplot noise5
let density_pa = inoise_spectrum*1e12
let at_1meg = density_pa[40]
echo "density_1meg_pa = $&at_1meg"
wrdata noise_fast.txt density_pa
noise v(out_p,out_n) ipd dec 20 10k 4meg
setplot noise8
let band_pa = inoise_total/sqrt(4meg-10k)*1e12
echo "band_rms_pa = $&band_pa"
.endc
.end

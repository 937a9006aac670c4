Ladlux output offset with 50 uA of ambient light
.include $ROOT/netlist/ladlux_core.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static_ctrl.inc
.include $ROOT/benches/frontend_static.inc
.param code=14 fast=0 preset=0 iamb=50u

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
save v(out_p) v(out_n)

* the DVDD level for the control lines
let dv = @vdvdd[dc]

* sensitive range, as the netlist sets it
op
let off_s = abs(v(out_p)-v(out_n))*1000
echo "offset_mv = $&off_s"

* fast range: the static control lines change without parsing the circuit again
alter v.xfe.xctl.vcrs dc=0
alter v.xfe.xctl.vcrf dc=$&dv
alter v.xfe.xctl.vcof dc=$&dv
op
let off_f = abs(v(out_p)-v(out_n))*1000
echo "offset_mv = $&off_f"
.endc
.end

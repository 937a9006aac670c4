Ladlux transimpedance at 300 kHz against trim code, both ranges
.include $ROOT/netlist/ladlux_core.sp
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static_ctrl.inc
.include $ROOT/benches/frontend_static.inc
.param code=0 fast=0 preset=0 iamb=0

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
let zt_sens = vector(32)
let zt_fast = vector(32)

* sweep every code in each range
* Each code re-reads the circuit, so the static lines take the new code and
* range, and each analysis solves its own operating point.
let range = 0
while range < 2
  alterparam fast = $&range
  let index = 0
  while index < 32
    alterparam code = $&index
    reset
    ac lin 1 300k 300k
    let zt = mag(v(out_p)-v(out_n))
    if range = 0
      let zt_sens[index] = zt
    else
      let zt_fast[index] = zt
    end
    echo "trim: range $&range code $&index zt $&zt"
    destroy all
    let index = index + 1
  end
  let range = range + 1
end

* end points and the largest step, in percent of nominal
let step_sens = vecmax(abs(zt_sens[1,31] - zt_sens[0,30]))/100k*100
let step_fast = vecmax(abs(zt_fast[1,31] - zt_fast[0,30]))/10k*100
let sens_0 = zt_sens[0]/1e3
let sens_31 = zt_sens[31]/1e3
let fast_0 = zt_fast[0]/1e3
let fast_31 = zt_fast[31]/1e3
echo "zt_sens_code0_kohm = $&sens_0"
echo "zt_sens_code31_kohm = $&sens_31"
echo "zt_fast_code0_kohm = $&fast_0"
echo "zt_fast_code31_kohm = $&fast_31"
echo "step_max_sens_pct = $&step_sens"
echo "step_max_fast_pct = $&step_fast"

* write the law
setplot new
let code = vector(32)
setscale code
let zt_sensitive_ohm = const.zt_sens
let zt_fast_ohm = const.zt_fast
set wr_singlescale
set wr_vecnames
wrdata trim_law.txt zt_sensitive_ohm zt_fast_ohm
.endc
.end

Ladlux loop stability by double injection
.include $ROOT/benches/core_probed.inc
.include $ROOT/benches/fixture.inc
.include $ROOT/benches/static_ctrl.inc
.param code=14 fast=0 preset=0 iamb=0
.param tia_vp=0 tia_vn=0 tia_ip=0 tia_in=0 rej_v=0 rej_i=0
.param cmfb_v=0 cmfb_i=0 servo_v=0 servo_i=0 rgc_vp=0 rgc_vn=0 rgc_ip=0 rgc_in=0

* front end with probes and static control lines
.subckt frontend_probed AVDD DVDD IN_P IN_N OUT_P OUT_N IREF
xctl ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20 ct21 ct22 ct23 ct24 ct25 ct26 ct27 ct28 ct29 ct30 ct31
+ crs crf cpre cof static_ctrl
xdut AVDD 0 DVDD IN_P IN_N OUT_P OUT_N IREF
+ ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ct8 ct9 ct10 ct11 ct12 ct13 ct14 ct15 ct16 ct17 ct18 ct19 ct20 ct21 ct22 ct23 ct24 ct25 ct26 ct27 ct28 ct29 ct30 ct31
+ crs crf cpre cof ladlux_core_probed
.ends frontend_probed

* supplies and reference
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.2
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 0.2
iref avdd iref 10u
rref avdd iref 100meg

* front end, photodiode and comparator load
xfe avdd dvdd in_p in_n out_p out_n iref frontend_probed
xpd in_p in_n pd_k pd_a photodiode
ipd pd_k pd_a dc {iamb}
cload out_p out_n 0.5p

.control
set num_threads=1
* Every probe starts with no excitation; each analysis sets its own and clears
* it after. The DVDD level is kept for the control lines.
let dv = @vdvdd[dc]

* amplifier loop, sensitive range, differential injection
alter v.xfe.xdut.vprobe_ap acmag=1
alter v.xfe.xdut.vprobe_an acmag=-1
alter i.xfe.xdut.iprobe_ap acmag=0
alter i.xfe.xdut.iprobe_an acmag=0
ac dec 20 1meg 500meg
let tv = -(v(xfe.xdut.a_p_drv)-v(xfe.xdut.a_n_drv))/(v(xfe.xdut.a_p)-v(xfe.xdut.a_n))
alter v.xfe.xdut.vprobe_ap acmag=0
alter v.xfe.xdut.vprobe_an acmag=0
alter i.xfe.xdut.iprobe_ap acmag=1
alter i.xfe.xdut.iprobe_an acmag=-1
ac dec 20 1meg 500meg
let ip = i(v.xfe.xdut.vprobe_ap)
let in = i(v.xfe.xdut.vprobe_an)
let ti = -(ip-in)/((ip+1)-(in-1))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu_ts when tm=1 fall=1
meas ac ph_ts find tp at=fu_ts
let pm_ts = 180 + ph_ts
echo "tia_pm_deg = $&pm_ts"
alter i.xfe.xdut.iprobe_ap acmag=0
alter i.xfe.xdut.iprobe_an acmag=0

* The integrator capacitor returns to VR, which carries the integrator current
* too, so the voltages at the break are taken against VR. Taken against ground,
* the path through VR reads as a second loop and the phase wraps by 360 degrees.
* rejection loop, sensitive range, 0 ambient
alter ipd dc=0
alter v.xfe.xdut.vprobe_vc acmag=1
alter i.xfe.xdut.iprobe_vc acmag=0
ac dec 20 100 1meg
let tv = -(v(xfe.xdut.vc_drv)-v(xfe.xdut.vr))/(v(xfe.xdut.vc)-v(xfe.xdut.vr))
alter v.xfe.xdut.vprobe_vc acmag=0
alter i.xfe.xdut.iprobe_vc acmag=1
ac dec 20 100 1meg
let ic = i(v.xfe.xdut.vprobe_vc)
let ti = -ic/(ic+1)
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu_rs0 when tm=1 fall=1
meas ac ph_rs0 find tp at=fu_rs0
let pm_rs0 = 180 + ph_rs0
echo "rejection_pm_deg = $&pm_rs0"
alter i.xfe.xdut.iprobe_vc acmag=0

* rejection loop, sensitive range, 50u ambient
alter ipd dc=50e-6
alter v.xfe.xdut.vprobe_vc acmag=1
alter i.xfe.xdut.iprobe_vc acmag=0
ac dec 20 100 1meg
let tv = -(v(xfe.xdut.vc_drv)-v(xfe.xdut.vr))/(v(xfe.xdut.vc)-v(xfe.xdut.vr))
alter v.xfe.xdut.vprobe_vc acmag=0
alter i.xfe.xdut.iprobe_vc acmag=1
ac dec 20 100 1meg
let ic = i(v.xfe.xdut.vprobe_vc)
let ti = -ic/(ic+1)
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu_rs50 when tm=1 fall=1
meas ac ph_rs50 find tp at=fu_rs50
let pm_rs50 = 180 + ph_rs50
echo "rejection_pm_deg = $&pm_rs50"
alter i.xfe.xdut.iprobe_vc acmag=0

* common-mode and booster loops, sensitive range, no ambient
alter ipd dc=0

* break the output CMFB at ncm, sensitive range
alter v.xfe.xdut.vprobe_ncm acmag=1
alter i.xfe.xdut.iprobe_ncm acmag=0
ac dec 20 10k 1g
let tv = -v(xfe.xdut.ncm_drv)/v(xfe.xdut.ncm)
alter v.xfe.xdut.vprobe_ncm acmag=0
alter i.xfe.xdut.iprobe_ncm acmag=1
ac dec 20 10k 1g
let ix = i(v.xfe.xdut.vprobe_ncm)
let ti = -ix/(ix+1)
let t = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu_cmfbs when tm=1 fall=1
meas ac ph_cmfbs find tp at=fu_cmfbs
let pm_cmfbs = 180 + ph_cmfbs
alter i.xfe.xdut.iprobe_ncm acmag=0

* break the input CM servo at py, sensitive range
alter v.xfe.xdut.vprobe_py acmag=1
alter i.xfe.xdut.iprobe_py acmag=0
ac dec 20 10k 1g
let tv = -v(xfe.xdut.py_drv)/v(xfe.xdut.py)
alter v.xfe.xdut.vprobe_py acmag=0
alter i.xfe.xdut.iprobe_py acmag=1
ac dec 20 10k 1g
let ix = i(v.xfe.xdut.vprobe_py)
let ti = -ix/(ix+1)
let t = (ac9.tv*ti - 1)/(ac9.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu_servos when tm=1 fall=1
meas ac ph_servos find tp at=fu_servos
let pm_servos = 180 + ph_servos
alter i.xfe.xdut.iprobe_py acmag=0

* print the lower common-mode margin
let pm_cmfbs = ac8.pm_cmfbs
let pm_cms = pm_cmfbs
if pm_servos < pm_cmfbs
  let pm_cms = pm_servos
end
echo "cmfb_pm_deg = $&pm_cmfbs"
echo "servo_pm_deg = $&pm_servos"
echo "cm_pm_deg = $&pm_cms"

* Both boosters are broken together. Broken alone, one booster sees the photodiode
* loaded by the other side's inductive input, and its margin reads about 10 degrees high.
* break both boosters, differential injection, sensitive range
alter v.xfe.xdut.vprobe_xsp acmag=1
alter v.xfe.xdut.vprobe_xsn acmag=-1
alter i.xfe.xdut.iprobe_xsp acmag=0
alter i.xfe.xdut.iprobe_xsn acmag=0
ac dec 20 1meg 5g
let tv = -(v(in_p)-v(in_n))/(v(xfe.xdut.xs_p)-v(xfe.xdut.xs_n))
alter v.xfe.xdut.vprobe_xsp acmag=0
alter v.xfe.xdut.vprobe_xsn acmag=0
alter i.xfe.xdut.iprobe_xsp acmag=1
alter i.xfe.xdut.iprobe_xsn acmag=-1
ac dec 20 1meg 5g
let ip = i(v.xfe.xdut.vprobe_xsp)
let in = i(v.xfe.xdut.vprobe_xsn)
let ti = -(ip-in)/((ip+1)-(in-1))
let t = (ac11.tv*ti - 1)/(ac11.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu_rgcds when tm=1 fall=1
meas ac ph_rgcds find tp at=fu_rgcds
let pm_rgcds = 180 + ph_rgcds
alter i.xfe.xdut.iprobe_xsp acmag=0
alter i.xfe.xdut.iprobe_xsn acmag=0

* break both boosters, common-mode injection, sensitive range
alter v.xfe.xdut.vprobe_xsp acmag=1
alter v.xfe.xdut.vprobe_xsn acmag=1
alter i.xfe.xdut.iprobe_xsp acmag=0
alter i.xfe.xdut.iprobe_xsn acmag=0
ac dec 20 1meg 5g
let tv = -(v(in_p)+v(in_n))/(v(xfe.xdut.xs_p)+v(xfe.xdut.xs_n))
alter v.xfe.xdut.vprobe_xsp acmag=0
alter v.xfe.xdut.vprobe_xsn acmag=0
alter i.xfe.xdut.iprobe_xsp acmag=1
alter i.xfe.xdut.iprobe_xsn acmag=1
ac dec 20 1meg 5g
let ip = i(v.xfe.xdut.vprobe_xsp)
let in = i(v.xfe.xdut.vprobe_xsn)
let ti = -(ip+in)/((ip+1)+(in+1))
let t = (ac13.tv*ti - 1)/(ac13.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu_rgccs when tm=1 fall=1
meas ac ph_rgccs find tp at=fu_rgccs
let pm_rgccs = 180 + ph_rgccs
alter i.xfe.xdut.iprobe_xsp acmag=0
alter i.xfe.xdut.iprobe_xsn acmag=0

* print the lower booster margin
let pm_rgcds = ac12.pm_rgcds
let pm_rgcs = pm_rgcds
if pm_rgccs < pm_rgcds
  let pm_rgcs = pm_rgccs
end
echo "rgc_diff_pm_deg = $&pm_rgcds"
echo "rgc_cm_pm_deg = $&pm_rgccs"
echo "rgc_pm_deg = $&pm_rgcs"

* ladlux.bench runs each range in its own ngspice process, so the fast
* range's plots are numbered from ac1 again.
* fast range: the static control lines change without parsing the circuit again
alter v.xfe.xctl.vcrs dc=0
alter v.xfe.xctl.vcrf dc=$&dv
alter v.xfe.xctl.vcof dc=$&dv
alter ipd dc=0

* amplifier loop, fast range, differential injection
alter v.xfe.xdut.vprobe_ap acmag=1
alter v.xfe.xdut.vprobe_an acmag=-1
alter i.xfe.xdut.iprobe_ap acmag=0
alter i.xfe.xdut.iprobe_an acmag=0
ac dec 20 1meg 500meg
let tv = -(v(xfe.xdut.a_p_drv)-v(xfe.xdut.a_n_drv))/(v(xfe.xdut.a_p)-v(xfe.xdut.a_n))
alter v.xfe.xdut.vprobe_ap acmag=0
alter v.xfe.xdut.vprobe_an acmag=0
alter i.xfe.xdut.iprobe_ap acmag=1
alter i.xfe.xdut.iprobe_an acmag=-1
ac dec 20 1meg 500meg
let ip = i(v.xfe.xdut.vprobe_ap)
let in = i(v.xfe.xdut.vprobe_an)
let ti = -(ip-in)/((ip+1)-(in-1))
let t = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu_tf when tm=1 fall=1
meas ac ph_tf find tp at=fu_tf
let pm_tf = 180 + ph_tf
echo "tia_pm_deg = $&pm_tf"
alter i.xfe.xdut.iprobe_ap acmag=0
alter i.xfe.xdut.iprobe_an acmag=0

* rejection loop, fast range, 0 ambient
alter ipd dc=0
alter v.xfe.xdut.vprobe_vc acmag=1
alter i.xfe.xdut.iprobe_vc acmag=0
ac dec 20 100 1meg
let tv = -(v(xfe.xdut.vc_drv)-v(xfe.xdut.vr))/(v(xfe.xdut.vc)-v(xfe.xdut.vr))
alter v.xfe.xdut.vprobe_vc acmag=0
alter i.xfe.xdut.iprobe_vc acmag=1
ac dec 20 100 1meg
let ic = i(v.xfe.xdut.vprobe_vc)
let ti = -ic/(ic+1)
let t = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu_rf0 when tm=1 fall=1
meas ac ph_rf0 find tp at=fu_rf0
let pm_rf0 = 180 + ph_rf0
echo "rejection_pm_deg = $&pm_rf0"
alter i.xfe.xdut.iprobe_vc acmag=0

* rejection loop, fast range, 50u ambient
alter ipd dc=50e-6
alter v.xfe.xdut.vprobe_vc acmag=1
alter i.xfe.xdut.iprobe_vc acmag=0
ac dec 20 100 1meg
let tv = -(v(xfe.xdut.vc_drv)-v(xfe.xdut.vr))/(v(xfe.xdut.vc)-v(xfe.xdut.vr))
alter v.xfe.xdut.vprobe_vc acmag=0
alter i.xfe.xdut.iprobe_vc acmag=1
ac dec 20 100 1meg
let ic = i(v.xfe.xdut.vprobe_vc)
let ti = -ic/(ic+1)
let t = (ac5.tv*ti - 1)/(ac5.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu_rf50 when tm=1 fall=1
meas ac ph_rf50 find tp at=fu_rf50
let pm_rf50 = 180 + ph_rf50
echo "rejection_pm_deg = $&pm_rf50"
alter i.xfe.xdut.iprobe_vc acmag=0

* common-mode and booster loops, fast range, no ambient
alter ipd dc=0

* break the output CMFB at ncm, fast range
alter v.xfe.xdut.vprobe_ncm acmag=1
alter i.xfe.xdut.iprobe_ncm acmag=0
ac dec 20 10k 1g
let tv = -v(xfe.xdut.ncm_drv)/v(xfe.xdut.ncm)
alter v.xfe.xdut.vprobe_ncm acmag=0
alter i.xfe.xdut.iprobe_ncm acmag=1
ac dec 20 10k 1g
let ix = i(v.xfe.xdut.vprobe_ncm)
let ti = -ix/(ix+1)
let t = (ac7.tv*ti - 1)/(ac7.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu_cmfbf when tm=1 fall=1
meas ac ph_cmfbf find tp at=fu_cmfbf
let pm_cmfbf = 180 + ph_cmfbf
alter i.xfe.xdut.iprobe_ncm acmag=0

* break the input CM servo at py, fast range
alter v.xfe.xdut.vprobe_py acmag=1
alter i.xfe.xdut.iprobe_py acmag=0
ac dec 20 10k 1g
let tv = -v(xfe.xdut.py_drv)/v(xfe.xdut.py)
alter v.xfe.xdut.vprobe_py acmag=0
alter i.xfe.xdut.iprobe_py acmag=1
ac dec 20 10k 1g
let ix = i(v.xfe.xdut.vprobe_py)
let ti = -ix/(ix+1)
let t = (ac9.tv*ti - 1)/(ac9.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu_servof when tm=1 fall=1
meas ac ph_servof find tp at=fu_servof
let pm_servof = 180 + ph_servof
alter i.xfe.xdut.iprobe_py acmag=0

* print the lower common-mode margin
let pm_cmfbf = ac8.pm_cmfbf
let pm_cmf = pm_cmfbf
if pm_servof < pm_cmfbf
  let pm_cmf = pm_servof
end
echo "cmfb_pm_deg = $&pm_cmfbf"
echo "servo_pm_deg = $&pm_servof"
echo "cm_pm_deg = $&pm_cmf"

* break both boosters, differential injection, fast range
alter v.xfe.xdut.vprobe_xsp acmag=1
alter v.xfe.xdut.vprobe_xsn acmag=-1
alter i.xfe.xdut.iprobe_xsp acmag=0
alter i.xfe.xdut.iprobe_xsn acmag=0
ac dec 20 1meg 5g
let tv = -(v(in_p)-v(in_n))/(v(xfe.xdut.xs_p)-v(xfe.xdut.xs_n))
alter v.xfe.xdut.vprobe_xsp acmag=0
alter v.xfe.xdut.vprobe_xsn acmag=0
alter i.xfe.xdut.iprobe_xsp acmag=1
alter i.xfe.xdut.iprobe_xsn acmag=-1
ac dec 20 1meg 5g
let ip = i(v.xfe.xdut.vprobe_xsp)
let in = i(v.xfe.xdut.vprobe_xsn)
let ti = -(ip-in)/((ip+1)-(in-1))
let t = (ac11.tv*ti - 1)/(ac11.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu_rgcdf when tm=1 fall=1
meas ac ph_rgcdf find tp at=fu_rgcdf
let pm_rgcdf = 180 + ph_rgcdf
alter i.xfe.xdut.iprobe_xsp acmag=0
alter i.xfe.xdut.iprobe_xsn acmag=0

* break both boosters, common-mode injection, fast range
alter v.xfe.xdut.vprobe_xsp acmag=1
alter v.xfe.xdut.vprobe_xsn acmag=1
alter i.xfe.xdut.iprobe_xsp acmag=0
alter i.xfe.xdut.iprobe_xsn acmag=0
ac dec 20 1meg 5g
let tv = -(v(in_p)+v(in_n))/(v(xfe.xdut.xs_p)+v(xfe.xdut.xs_n))
alter v.xfe.xdut.vprobe_xsp acmag=0
alter v.xfe.xdut.vprobe_xsn acmag=0
alter i.xfe.xdut.iprobe_xsp acmag=1
alter i.xfe.xdut.iprobe_xsn acmag=1
ac dec 20 1meg 5g
let ip = i(v.xfe.xdut.vprobe_xsp)
let in = i(v.xfe.xdut.vprobe_xsn)
let ti = -(ip+in)/((ip+1)+(in+1))
let t = (ac13.tv*ti - 1)/(ac13.tv + ti + 2)
let tm = mag(t)
let tp = 180/pi*cph(t)
meas ac fu_rgccf when tm=1 fall=1
meas ac ph_rgccf find tp at=fu_rgccf
let pm_rgccf = 180 + ph_rgccf
alter i.xfe.xdut.iprobe_xsp acmag=0
alter i.xfe.xdut.iprobe_xsn acmag=0

* print the lower booster margin
let pm_rgcdf = ac12.pm_rgcdf
let pm_rgcf = pm_rgcdf
if pm_rgccf < pm_rgcdf
  let pm_rgcf = pm_rgccf
end
echo "rgc_diff_pm_deg = $&pm_rgcdf"
echo "rgc_cm_pm_deg = $&pm_rgccf"
echo "rgc_pm_deg = $&pm_rgcf"

.endc
.end

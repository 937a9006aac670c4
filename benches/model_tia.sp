Ladlux model block run: amplifier open loop, strings and followers
.include $ROOT/netlist/ladlux_core.sp
.include $ROOT/benches/static_ctrl.inc
.include operating_point.inc

* pins held at the front end's operating point
vavdd avdd 0 {op_avdd}
vdvdd dvdd 0 {dvdd}
vibt ib_tia 0 {op_ib_tia}
vibb ib_buf 0 {op_ib_buf}
vvcm vcm 0 {op_vcm}
vyp y_p 0 {op_y_p}
vyn y_n 0 {op_y_n}
vibe ib_err 0 {op_ib_err}
vvrej vrej 0 {op_vrej}
vvr vr 0 {op_vr}
vvc vc 0 {op_vc}
vpre pre 0 {op_pre}
vpreb preb 0 {op_preb}
vof of 0 {op_of}
vofb ofb 0 {op_ofb}
vpy py 0 {op_py}
vnsk nsk 0 {op_nsk}
xlines avdd dvdd rs rsb rf rfb
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ shifted_lines

* The strings' Y ends are held apart from the amplifier inputs, so that the
* amplifier runs open loop with its feedback network as its load.
vysp ys_p 0 {op_y_p}
vysn ys_n 0 {op_y_n}

* amplifier, output common mode, strings and followers
xtia avdd 0 y_p y_n a_p a_n ncm ib_tia tia
xcmfb avdd 0 a_p a_n vcm ncm ib_tia cmfb
xfbs avdd 0 a_p a_n ys_p ys_n rs rsb
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ fb_sens
xfbf avdd 0 a_p a_n ys_p ys_n rf rfb
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ fb_fast
xbuf avdd 0 a_p a_n out_p out_n ib_buf outbuf

* the servo's and the error amplifier's inputs load Y and the outputs
xsrv avdd 0 y_p y_n vcm py nsk cmservo
xerr avdd 0 out_n out_p vc vr vrej pre preb of ofb ib_err erramp
xisop out_p avdd 0 isolbox w=20u l=18u
xison out_n avdd 0 isolbox w=20u l=18u

* wire loads of the front end and the comparator load
cw_a_p a_p 0 50f
cw_a_n a_n 0 50f
cw_out_p out_p 0 30f
cw_out_n out_n 0 30f
cload out_p out_n 0.5p
iout out_p out_n dc 0

.control
set num_threads=1
save v(a_p) v(a_n) v(out_p) v(out_n) i(vysp)

* open-loop gain, feedback resistance and follower gain
alter vyp acmag=0.5
alter vyn acmag=-0.5
ac dec 20 1k 1g
let a = v(a_p)-v(a_n)
let am = mag(a)
let gf = real(i(vysp)/v(a_p))
let buf = (v(out_p)-v(out_n))/a
let abuf = real(buf)
wrdata amp_gain.txt a
wrdata follower.txt buf
meas ac a0_m find am at=1k
meas ac am_1meg find am at=1meg
let gbw = am_1meg*1meg
meas ac fu when am=1 fall=1
meas ac gf_m find gf at=1k
meas ac abuf_m find abuf at=1k
echo "a0 = $&a0_m"
echo "gbw_hz = $&gbw"
echo "fu_hz = $&fu"
echo "gf_s = $&gf_m"
echo "abuf = $&abuf_m"

* follower output resistance
alter vyp acmag=0
alter vyn acmag=0
alter iout acmag=1
ac lin 1 1meg 1meg
let rout = -real(v(out_p)-v(out_n))/2
echo "rout_ohm = $&rout"

* one more segment: the next tap
alter iout acmag=0
alter vyp acmag=0.5
alter vyn acmag=-0.5
let dv = @vdvdd[dc]
alter v.xlines.xctl.vct13 dc=0
alter v.xlines.xctl.vct14 dc=$&dv
ac lin 1 1k 1k
let gf14 = real(i(vysp)/v(a_p))
echo "gf14_s = $&gf14"
.endc
.end

Ladlux model block run: amplifier loop closed by its strings
.include $ROOT/netlist/ladlux_core.sp
.include $ROOT/benches/static_ctrl.inc
.include operating_point.inc

* pins held at the front end's operating point
vavdd avdd 0 {op_avdd}
vdvdd dvdd 0 {dvdd}
vibt ib_tia 0 {op_ib_tia}
vibb ib_buf 0 {op_ib_buf}
vvcm vcm 0 {op_vcm}
vyp y_pdc 0 {op_y_p}
vyn y_ndc 0 {op_y_n}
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

* Y is held at its operating point through 1 GH, open above a few hertz, and
* driven by a test current with its wire load.
ly_p y_pdc y_p 1g
ly_n y_ndc y_n 1g
cw_y_p y_p 0 20f
cw_y_n y_n 0 20f
iy y_p y_n dc 0 ac 1

* amplifier, output common mode, strings and followers
xtia avdd 0 y_p y_n a_p a_n ncm ib_tia tia
xcmfb avdd 0 a_p a_n vcm ncm ib_tia cmfb
xfbs avdd 0 a_p a_n y_p y_n rs rsb
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ fb_sens
xfbf avdd 0 a_p a_n y_p y_n rf rfb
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

.control
set num_threads=1
save v(a_p) v(a_n) v(y_p) v(y_n)

* transimpedance to A and impedance at Y, per side, for the current into Y_P
ac dec 20 1k 1g
let za = -(v(a_p)-v(a_n))/2
let zy = -(v(y_p)-v(y_n))/2
wrdata loop_output.txt za
wrdata loop_input.txt zy
let zlow = real(za)
meas ac zlow_m find zlow at=1k
echo "loop_zt_ohm = $&zlow_m"
.endc
.end

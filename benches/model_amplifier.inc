* Ladlux amplifier with its strings, followers and loads
* Y_P and Y_N are the amplifier inputs, YS_P and YS_N the strings' Y ends.
* Every other pin of the blocks is held at the front end's operating point
* (operating_point.inc).
.subckt model_amplifier AVDD DVDD Y_P Y_N YS_P YS_N A_P A_N OUT_P OUT_N

* pins held at the operating point
vibt ib_tia 0 {op_ib_tia}
vibb ib_buf 0 {op_ib_buf}
vvcm vcm 0 {op_vcm}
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
xlines AVDD DVDD rs rsb rf rfb
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ shifted_lines

* amplifier, output common mode, strings and followers
xtia AVDD 0 Y_P Y_N A_P A_N ncm ib_tia tia
xcmfb AVDD 0 A_P A_N vcm ncm ib_tia cmfb
xfbs AVDD 0 A_P A_N YS_P YS_N rs rsb
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ fb_sens
xfbf AVDD 0 A_P A_N YS_P YS_N rf rfb
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ fb_fast
xbuf AVDD 0 A_P A_N OUT_P OUT_N ib_buf outbuf

* the servo's and the error amplifier's inputs load Y and the outputs
xsrv AVDD 0 Y_P Y_N vcm py nsk cmservo
xerr AVDD 0 OUT_N OUT_P vc vr vrej pre preb of ofb ib_err erramp
xisop OUT_P AVDD 0 isolbox w=20u l=18u
xison OUT_N AVDD 0 isolbox w=20u l=18u

* wire loads of the front end and the comparator load
cw_a_p A_P 0 50f
cw_a_n A_N 0 50f
cw_out_p OUT_P 0 30f
cw_out_n OUT_N 0 30f
cload OUT_P OUT_N 0.5p
.ends model_amplifier

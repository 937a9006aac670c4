* Ladlux analog top
.subckt ladlux_core AVDD AVSS DVDD IN_P IN_N OUT_P OUT_N IREF
+ CT0 CT1 CT2 CT3 CT4 CT5 CT6 CT7 CT8 CT9 CT10 CT11 CT12 CT13 CT14 CT15 CT16 CT17 CT18 CT19 CT20 CT21 CT22 CT23 CT24 CT25 CT26 CT27 CT28 CT29 CT30 CT31
+ CRS CRF CPRE COF

* bias and references
xbias AVDD AVSS IREF ib_tia ib_buf ib_err vcm vrej vlift nsk pbl nt bias

* regulated-cascode inputs and rejection pair
* Each booster senses its input node through its own pin.
xrgc AVDD AVSS IN_P IN_N IN_P IN_N y_p y_n vc vr vlift nsk pbl py nt rgc

* input common-mode servo
xsrv AVDD AVSS y_p y_n vcm py nsk cmservo

* amplifier and its output common-mode feedback
xtia AVDD AVSS y_p y_n a_p a_n ncm ib_tia tia
xcmfb AVDD AVSS a_p a_n vcm ncm ib_tia cmfb

* feedback strings
xfbs AVDD AVSS a_p a_n y_p y_n rs rsb
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ fb_sens
xfbf AVDD AVSS a_p a_n y_p y_n rf rfb
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15 t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 tb8 tb9 tb10 tb11 tb12 tb13 tb14 tb15 tb16 tb17 tb18 tb19 tb20 tb21 tb22 tb23 tb24 tb25 tb26 tb27 tb28 tb29 tb30 tb31
+ fb_fast

* output followers
xbuf AVDD AVSS a_p a_n OUT_P OUT_N ib_buf outbuf
* Each follower's body sits in an isolated p-well at its source. Its junctions are
* estimated here until outbuf is drawn: a 20 x 18 um box around ten 11 um fingers.
xisop OUT_P AVDD AVSS isolbox w=20u l=18u
xison OUT_N AVDD AVSS isolbox w=20u l=18u

* rejection loop integrator
* Its inputs are crossed so that VC falls when OUT_P rises above OUT_N.
xerr AVDD AVSS OUT_N OUT_P vc vr vrej pre preb of ofb ib_err erramp

* level shifters
xls0 AVDD AVSS DVDD CT0 t0 tb0 lvlshift
xls1 AVDD AVSS DVDD CT1 t1 tb1 lvlshift
xls2 AVDD AVSS DVDD CT2 t2 tb2 lvlshift
xls3 AVDD AVSS DVDD CT3 t3 tb3 lvlshift
xls4 AVDD AVSS DVDD CT4 t4 tb4 lvlshift
xls5 AVDD AVSS DVDD CT5 t5 tb5 lvlshift
xls6 AVDD AVSS DVDD CT6 t6 tb6 lvlshift
xls7 AVDD AVSS DVDD CT7 t7 tb7 lvlshift
xls8 AVDD AVSS DVDD CT8 t8 tb8 lvlshift
xls9 AVDD AVSS DVDD CT9 t9 tb9 lvlshift
xls10 AVDD AVSS DVDD CT10 t10 tb10 lvlshift
xls11 AVDD AVSS DVDD CT11 t11 tb11 lvlshift
xls12 AVDD AVSS DVDD CT12 t12 tb12 lvlshift
xls13 AVDD AVSS DVDD CT13 t13 tb13 lvlshift
xls14 AVDD AVSS DVDD CT14 t14 tb14 lvlshift
xls15 AVDD AVSS DVDD CT15 t15 tb15 lvlshift
xls16 AVDD AVSS DVDD CT16 t16 tb16 lvlshift
xls17 AVDD AVSS DVDD CT17 t17 tb17 lvlshift
xls18 AVDD AVSS DVDD CT18 t18 tb18 lvlshift
xls19 AVDD AVSS DVDD CT19 t19 tb19 lvlshift
xls20 AVDD AVSS DVDD CT20 t20 tb20 lvlshift
xls21 AVDD AVSS DVDD CT21 t21 tb21 lvlshift
xls22 AVDD AVSS DVDD CT22 t22 tb22 lvlshift
xls23 AVDD AVSS DVDD CT23 t23 tb23 lvlshift
xls24 AVDD AVSS DVDD CT24 t24 tb24 lvlshift
xls25 AVDD AVSS DVDD CT25 t25 tb25 lvlshift
xls26 AVDD AVSS DVDD CT26 t26 tb26 lvlshift
xls27 AVDD AVSS DVDD CT27 t27 tb27 lvlshift
xls28 AVDD AVSS DVDD CT28 t28 tb28 lvlshift
xls29 AVDD AVSS DVDD CT29 t29 tb29 lvlshift
xls30 AVDD AVSS DVDD CT30 t30 tb30 lvlshift
xls31 AVDD AVSS DVDD CT31 t31 tb31 lvlshift
xlsrs AVDD AVSS DVDD CRS rs rsb lvlshift
xlsrf AVDD AVSS DVDD CRF rf rfb lvlshift
xlspre AVDD AVSS DVDD CPRE pre preb lvlshift
xlsof AVDD AVSS DVDD COF of ofb lvlshift

* estimated wire loads
* Only routes between blocks and the pads are estimated here; the drawn rgc
* brings its own wiring from extraction.
* Input pads and bond wires to the photodiode.
cw_in_p IN_P AVSS 150f
cw_in_n IN_N AVSS 150f
cw_y_p y_p AVSS 20f
cw_y_n y_n AVSS 20f
* Amplifier outputs run to both strings and the followers.
cw_a_p a_p AVSS 50f
cw_a_n a_n AVSS 50f
cw_out_p OUT_P AVSS 30f
cw_out_n OUT_N AVSS 30f
cw_vc vc AVSS 10f
cw_vr vr AVSS 10f
cw_vcm vcm AVSS 20f
cw_vrej vrej AVSS 20f
cw_vlift vlift AVSS 20f
cw_nsk nsk AVSS 20f
cw_pbl pbl AVSS 20f
cw_nt nt AVSS 20f
cw_py py AVSS 10f
cw_ncm ncm AVSS 10f
* Tap lines are shared by both strings.
cw_t0 t0 AVSS 5f
cw_tb0 tb0 AVSS 5f
cw_t1 t1 AVSS 5f
cw_tb1 tb1 AVSS 5f
cw_t2 t2 AVSS 5f
cw_tb2 tb2 AVSS 5f
cw_t3 t3 AVSS 5f
cw_tb3 tb3 AVSS 5f
cw_t4 t4 AVSS 5f
cw_tb4 tb4 AVSS 5f
cw_t5 t5 AVSS 5f
cw_tb5 tb5 AVSS 5f
cw_t6 t6 AVSS 5f
cw_tb6 tb6 AVSS 5f
cw_t7 t7 AVSS 5f
cw_tb7 tb7 AVSS 5f
cw_t8 t8 AVSS 5f
cw_tb8 tb8 AVSS 5f
cw_t9 t9 AVSS 5f
cw_tb9 tb9 AVSS 5f
cw_t10 t10 AVSS 5f
cw_tb10 tb10 AVSS 5f
cw_t11 t11 AVSS 5f
cw_tb11 tb11 AVSS 5f
cw_t12 t12 AVSS 5f
cw_tb12 tb12 AVSS 5f
cw_t13 t13 AVSS 5f
cw_tb13 tb13 AVSS 5f
cw_t14 t14 AVSS 5f
cw_tb14 tb14 AVSS 5f
cw_t15 t15 AVSS 5f
cw_tb15 tb15 AVSS 5f
cw_t16 t16 AVSS 5f
cw_tb16 tb16 AVSS 5f
cw_t17 t17 AVSS 5f
cw_tb17 tb17 AVSS 5f
cw_t18 t18 AVSS 5f
cw_tb18 tb18 AVSS 5f
cw_t19 t19 AVSS 5f
cw_tb19 tb19 AVSS 5f
cw_t20 t20 AVSS 5f
cw_tb20 tb20 AVSS 5f
cw_t21 t21 AVSS 5f
cw_tb21 tb21 AVSS 5f
cw_t22 t22 AVSS 5f
cw_tb22 tb22 AVSS 5f
cw_t23 t23 AVSS 5f
cw_tb23 tb23 AVSS 5f
cw_t24 t24 AVSS 5f
cw_tb24 tb24 AVSS 5f
cw_t25 t25 AVSS 5f
cw_tb25 tb25 AVSS 5f
cw_t26 t26 AVSS 5f
cw_tb26 tb26 AVSS 5f
cw_t27 t27 AVSS 5f
cw_tb27 tb27 AVSS 5f
cw_t28 t28 AVSS 5f
cw_tb28 tb28 AVSS 5f
cw_t29 t29 AVSS 5f
cw_tb29 tb29 AVSS 5f
cw_t30 t30 AVSS 5f
cw_tb30 tb30 AVSS 5f
cw_t31 t31 AVSS 5f
cw_tb31 tb31 AVSS 5f
.ends ladlux_core

* Regulated-cascode input pair
.subckt rgc AVDD AVSS IN_P IN_N XS_P XS_N Y_P Y_N VC VR VLIFT NSK PBL PY NT

* rejection pair
* The tail is not degenerated because its headroom sets the 125 uA case. Its noise is common mode.
* 15 fingers of the tail reference in bias, 150 uA
xmtl tail NT AVSS AVSS sg13_hv_nmos w=120u l=1u ng=15 as=24p ad=24p ps=134u pd=134u
* rsil 3.05 kOhm sets gm_rej near 190 uS with little spread
xrsp rs_p tail AVSS rsil w=1u l=440u
* rsil 3.05 kOhm, matches xrsp
xrsn rs_n tail AVSS rsil w=1u l=440u
* gm/ID near 10 at 75 uA, 1 um for flicker
xmrjp IN_P VC rs_p AVSS sg13_hv_nmos w=48u l=1u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u
* matches xmrjp
xmrjn IN_N VR rs_n AVSS sg13_hv_nmos w=48u l=1u ng=4 as=12.72p ad=9.12p ps=74.12u pd=49.52u

* half P
* 2.5 units, 25 uA, gm/ID near 4 keeps its noise low
xmskp IN_P NSK skp_s AVSS sg13_hv_nmos w=10u l=4u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
* 4 kOhm, 0.1 V
xrskp skp_s AVSS AVSS rhigh w=2u l=5.23u
* gm/ID near 15 at 100 uA, short for speed
xmcgp Y_P GP IN_P AVSS sg13_hv_nmos w=64u l=0.45u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
* gm/ID near 12 at 30 uA, replicated by the lift follower in bias
xmbp GP XS_P VLIFT AVSS sg13_hv_nmos w=30u l=1u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
* 6.67 kOhm, three PMOS units
xrblp AVDD blp_s AVSS rhigh w=2u l=9.08u
* three PMOS units, 30 uA
xmblp GP PBL blp_s AVDD sg13_hv_pmos w=18u l=1u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
* 5 kOhm, 0.5 V of degeneration, 6 um wide to keep rhigh flicker low at 100 uA
xrsyp AVDD syp_s AVSS rhigh w=6u l=21.6u
* gm/ID near 5 at 100 uA
xmsyp Y_P PY syp_s AVDD sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* about 1.5 pF keeps the booster loop margin above 55 degrees with the photodiode at fast_hot
xcgp GP AVSS cap_cmim w=26u l=39.4u

* half N
* matches half P
xmskn IN_N NSK skn_s AVSS sg13_hv_nmos w=10u l=4u ng=4 as=2.65p ad=1.9p ps=17.12u pd=11.52u
* matches xrskp
xrskn skn_s AVSS AVSS rhigh w=2u l=5.23u
* matches xmcgp
xmcgn Y_N GN IN_N AVSS sg13_hv_nmos w=64u l=0.45u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
* matches xmbp
xmbn GN XS_N VLIFT AVSS sg13_hv_nmos w=30u l=1u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
* matches xrblp
xrbln AVDD bln_s AVSS rhigh w=2u l=9.08u
* matches xmblp
xmbln GN PBL bln_s AVDD sg13_hv_pmos w=18u l=1u ng=4 as=4.77p ad=3.42p ps=29.12u pd=19.52u
* matches xrsyp
xrsyn AVDD syn_s AVSS rhigh w=6u l=21.6u
* matches xmsyp
xmsyn Y_N PY syn_s AVDD sg13_hv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* matches xcgp
xcgn GN AVSS cap_cmim w=26u l=39.4u
.ends rgc

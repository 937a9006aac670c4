* Bias generator
.subckt bias AVDD AVSS IREF IB_TIA IB_BUF IB_ERR VCM VREJ VLIFT NSK PBL NT

* nmos reference at IREF
* 20 kOhm gives the mirror device about 0.2 V of VDS
xrc IREF nd AVSS rhigh w=2u l=28.3u
* cascode, gm/ID near 8 at 10 uA
xmnc1 nd IREF ns1 AVSS sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* mirror, long for matching
xmn1 ns1 nd AVSS AVSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* matches xmn1
xmn2 ns2 nd AVSS AVSS sg13_hv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
* matches xmnc1
xmnc2 pcas IREF ns2 AVSS sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* pmos reference
* 20 kOhm gives the PMOS mirror devices about 0.2 V of VSD
xrp pg pcas AVSS rhigh w=2u l=28.3u
* gm/ID near 8 at 10 uA, low VDSAT for output compliance
xmpc1 pg pcas ps1 AVDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* matches xmpc1
xmp1 ps1 pg AVDD AVDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* current outputs
* unit mirror, 10 uA
xmo1 po1 pg AVDD AVDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* unit cascode, into the input-stage references
xmoc1 NSK pcas po1 AVDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* unit mirror
xmo2 po2 pg AVDD AVDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* unit cascode
xmoc2 IB_TIA pcas po2 AVDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* unit mirror
xmo3 po3 pg AVDD AVDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* unit cascode
xmoc3 IB_BUF pcas po3 AVDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* unit mirror
xmo4 po4 pg AVDD AVDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* unit cascode
xmoc4 IB_ERR pcas po4 AVDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* unit mirror, lift follower load
xmo5 po5 pg AVDD AVDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* unit cascode
xmoc5 lift_g pcas po5 AVDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* unit mirror, VREJ follower load
xmo6 po6 pg AVDD AVDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* unit cascode
xmoc6 rej_s pcas po6 AVDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u

* input-stage references
* The input stage's sinks, booster loads and rejection tail mirror these devices.
* sink reference, 2 um fingers at 5 uA each, long for matching and flicker
xmref NSK NSK ref_s AVSS sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* 10 kOhm, 0.1 V like every input-stage sink, 2 um wide for flicker
xrref ref_s AVSS AVSS rhigh w=2u l=13.9u
* unit NMOS sink of the PMOS line, 10 uA
xmnpb PBL NSK npb_s AVSS sg13_hv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* 10 kOhm, matches xrref
xrnpb npb_s AVSS AVSS rhigh w=2u l=13.9u
* 20 kOhm, 0.2 V of degeneration per PMOS unit
xrpb AVDD pb_s AVSS rhigh w=2u l=28.3u
* unit PMOS diode, 6 um at 10 uA
xmpb PBL PBL pb_s AVDD sg13_hv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 20 kOhm, matches xrpb
xrpt AVDD pt_s AVSS rhigh w=2u l=28.3u
* PMOS unit, 10 uA into the tail diode
xmpt NT PBL pt_s AVDD sg13_hv_pmos w=6u l=1u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
* tail diode, gm/ID near 10, one finger of the rejection tail
xmnt NT NT AVSS AVSS sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u

* supply divider
* The taps are fixed fractions of AVDD (X reference 0.35, VREJ tap 0.275), so the
* rejection tail keeps headroom at 3.6 V.
* 214 kOhm, 10 uA in all, 2 um wide for flicker
xr1 AVDD xref AVSS rhigh w=2u l=308.1u
* 24.7 kOhm
xr3 xref vtap AVSS rhigh w=2u l=35.1u
* 90.9 kOhm
xr4 vtap AVSS AVSS rhigh w=2u l=130.4u
* about 10 pF filters the tap
xcvt vtap AVSS cap_cmim w=82u l=82u
* about 1.4 pF filters the X reference
xcxr xref AVSS cap_cmim w=30u l=30u

* common-mode reference
* VCM is a VGS multiplier biased at the zero-TC point of its NMOS, so it holds over temperature.
* xrs adds 0.13 V/V of AVDD on purpose. It cancels the body effect of the feedback switch PMOS,
* which would otherwise raise Zt by 1.4% from 3.0 to 3.6 V at a flat VCM.
* unit mirror, VCM reference
xmo7 po7 pg AVDD AVDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* unit cascode
xmoc7 vcm_raw pcas po7 AVDD sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* W/L 1 puts 10 uA at the zero-TC point of VGS
xmz vcm_raw vcm_gate AVSS AVSS sg13_hv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 93 kOhm, ratio 1.67 to xrb sets VCM
xra vcm_raw vcm_gate AVSS rhigh w=2u l=134.6u
* 139 kOhm
xrb vcm_gate AVSS AVSS rhigh w=2u l=200.4u
* 214 kOhm, carries the current of xra and xrb, so xmz stays at 10 uA at every rhigh corner
xrs AVDD vcm_raw AVSS rhigh w=2u l=308u
* 200 kOhm, narrow: no DC
xrv vcm_raw VCM AVSS rhigh w=0.5u l=68u
* about 10 pF, 80 kHz with xrv
xcv VCM AVSS cap_cmim w=82u l=82u

* booster lift
* Flipped follower: xmf is a third of one RGC booster at the same current density and
* source voltage, so X sits at the X reference whatever the corner.
* a third of the 30 um booster at 10 uA
xmf lift_g xref VLIFT AVSS sg13_hv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
* sinks 70 uA with VDS down to 0.17 V at slow_cold
xms VLIFT lift_g AVSS AVSS sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* rejection reference
* PMOS follower in its own well, so its VSG tracks the rejection device's VGS across process
xmpf AVSS vtap rej_s rej_s sg13_hv_pmos w=12u l=1u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u
* 50 kOhm with xcf filters the follower noise above 100 kHz
xrf rej_s VREJ AVSS rhigh w=2u l=71.5u
* about 30 pF also supplies the charge that the preset moves onto VC and VR
xcf VREJ AVSS cap_cmim w=141u l=141u
.ends bias

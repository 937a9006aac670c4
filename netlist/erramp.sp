* Ladlux error amplifier
.subckt erramp AVDD AVSS INP INM VC VR VREJ PRE PREB OF OFB IB_ERR

* bias from IB_ERR
* 10 uA diode, L 4 um for matching to its mirror
xmb0 IB_ERR IB_ERR AVSS AVSS sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* quarter of the reference, 2.5 uA
xmb1 bias_p IB_ERR AVSS AVSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PMOS diode, 2.5 uA, same L and W/L ratio as the tail
xmb2 bias_p bias_p AVDD AVDD sg13_hv_pmos w=7.5u l=24u as=2.55p ad=2.55p ps=15.68u pd=15.68u

* split tail
* 7 uA, gm/ID near 2.6, 504 um2 for matching
xmt1 src_p bias_p AVDD AVDD sg13_hv_pmos w=21u l=24u ng=2 as=7.14p ad=3.57p ps=43.36u pd=21.68u
* 7 uA, matched to the other half
xmt2 src_n bias_p AVDD AVDD sg13_hv_pmos w=21u l=24u ng=2 as=7.14p ad=3.57p ps=43.36u pd=21.68u

* input pair
* 280 um2 for offset, gm/ID near 10
xm1 drn_a INP src_p AVDD sg13_hv_pmos w=70u l=4u ng=10 as=14.28p ad=11.9p ps=88.08u pd=73.4u
* 280 um2 for offset, gm/ID near 10
xm2 drn_b INM src_n AVDD sg13_hv_pmos w=70u l=4u ng=10 as=14.28p ad=11.9p ps=88.08u pd=73.4u
* source degeneration
* About 120 kOhm sets the core near 10 uS. It carries no DC at balance,
* so 1 um width is kept for a low body capacitance.
xrdeg src_p src_n AVSS rhigh w=1u l=88u b=0

* side A, first division
* The first division is built from 6 um x 75 um units, with the diode as five parallel
* units and the 1/10 output as two in series, so no device is narrower than 6 um.
* The stack reads about 3% high, equally on both sides, and rdeg absorbs it.
* diode, five units
xm3 drn_a drn_a AVSS AVSS sg13_hv_nmos w=30u l=75u ng=5 as=6.12p ad=6.12p ps=38.04u pd=38.04u
* 1/10, upper unit of two in series
xm5a fold_a drn_a stk_a AVSS sg13_hv_nmos w=6u l=75u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 1/10, lower unit
xm5b stk_a drn_a AVSS AVSS sg13_hv_nmos w=6u l=75u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* side A, turn back down
* PMOS diode, ten 1.5 um x 120 um units
xm9 fold_a fold_a AVDD AVDD sg13_hv_pmos w=15u l=120u ng=10 as=3.06p ad=2.55p ps=22.08u pd=18.4u
* equal to its diode
xm10 mir_a fold_a AVDD AVDD sg13_hv_pmos w=15u l=120u ng=10 as=3.06p ad=2.55p ps=22.08u pd=18.4u
* NMOS diode
* Every device on mir_a is one long device of the same L, so the diode and its outputs
* share their length effects. Series segments of the same gate left their inner nodes
* without a defined voltage at -40 C while the supply came up, and the start-up
* transient stopped there.
* diode, ten 1 um fingers, 250 um long like the four 62.5 um segments it replaces
xm11 mir_a mir_a AVSS AVSS sg13_hv_nmos w=10u l=250u ng=10 as=2.04p ad=1.7p ps=16.08u pd=13.4u

* side A, outputs
* sensitive output, 1/10 of the diode, always on VC
xm12s VC mir_a AVSS AVSS sg13_hv_nmos w=1u l=250u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The other 9/10 stays biased in both ranges and is only steered, so no mirror gate
* moves at a range change.
* 9/10 of the diode, steered
xm12x ext_a mir_a AVSS AVSS sg13_hv_nmos w=9u l=250u ng=9 as=1.7p ad=1.7p ps=13.4u pd=13.4u

* side B, first division
* diode, same as side A
xm4 drn_b drn_b AVSS AVSS sg13_hv_nmos w=30u l=75u ng=5 as=6.12p ad=6.12p ps=38.04u pd=38.04u
* 1/10, upper unit of two in series
xm6a mir_b drn_b stk_b AVSS sg13_hv_nmos w=6u l=75u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 1/10, lower unit
xm6b stk_b drn_b AVSS AVSS sg13_hv_nmos w=6u l=75u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* PMOS diode, one long device like mir_a
* diode, ten 1.5 um fingers, 120 um long like the four 30 um segments it replaces
xm7 mir_b mir_b AVDD AVDD sg13_hv_pmos w=15u l=120u ng=10 as=3.06p ad=2.55p ps=22.08u pd=18.4u

* side B, outputs
* sensitive output, 1/10 of the diode, always on VC
xm8s VC mir_b AVDD AVDD sg13_hv_pmos w=1.5u l=120u as=0.51p ad=0.51p ps=3.68u pd=3.68u
* 9/10 of the diode, steered
xm8x ext_b mir_b AVDD AVDD sg13_hv_pmos w=13.5u l=120u ng=9 as=2.55p ad=2.55p ps=18.4u pd=18.4u

* steer the 9/10 outputs
* In the sensitive range the sink is dumped to AVDD and the source to AVSS. Their drain
* charges have opposite signs when they join VC, so they nearly cancel.
* minimum-size switch to VC, fast range
xsa_n ext_a OF VC AVSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* minimum-size switch to VC, fast range
xsa_p ext_a OFB VC AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dump to AVDD, sensitive range
* L 10 um limits the crowbar from VC through the switch pair while OF moves.
* It still carries 0.6 uA with under 0.1 V drop.
xda ext_a of_slow AVDD AVDD sg13_hv_pmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gate resistor, about 40 kOhm with the 10 um2 gate for a 1 ns edge
* The level shifter's 0.2 ns edge split the dump switch's channel charge and kicked
* ext_a 1.8 V above AVDD at a range change; turned off slowly, the charge returns to AVDD.
xrda OF of_slow AVSS rhigh w=0.5u l=15u
* minimum-size switch to VC, fast range
xsb_n ext_b OF VC AVSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* minimum-size switch to VC, fast range
xsb_p ext_b OFB VC AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dump to AVSS, sensitive range, long for the same reason
xdb ext_b ofb_slow AVSS AVSS sg13_hv_nmos w=1u l=10u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* gate resistor, the same as for the other dump switch
xrdb OFB ofb_slow AVSS rhigh w=0.5u l=15u

* preset switch
* 2 um, settles 20 pF well inside the reset
xpre_n VC PRE VR AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2 um, conducts when VR is high
xpre_p VC PREB VR AVDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reference filter
* The rejection pair's reference gate sees VR, filtered like VC. A bare VREJ follows
* AVDD and held the supply rejection at 27 dB; the 4 kHz filter raised it to 53 dB.
* 2 MOhm, no DC, so a narrow rhigh serves
xrvr VREJ VR AVSS rhigh w=0.5u l=617u
* bypass during preset, so VR settles with VC inside the reset
xbyp_n VREJ PRE VR AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bypass, PMOS half
xbyp_p VREJ PREB VR AVDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 10 pF, matches the first integrator half
xcvr1 VR AVSS cap_cmim w=81.65u l=81.65u
* 10 pF, matches the second integrator half
xcvr2 VR AVSS cap_cmim w=81.65u l=81.65u

* integrator capacitor
* The capacitor returns to VR, so supply ripple that reaches VR through the filter
* moves both rejection gates together. Returned to AVSS, it reached VR alone and
* held the supply rejection at 24 dB at 100 kHz in the sensitive range.
* 10 pF, 81.65 um square at 1.5 fF/um2
xcint1 VC VR cap_cmim w=81.65u l=81.65u
* 10 pF, second half
xcint2 VC VR cap_cmim w=81.65u l=81.65u
.ends erramp

* Ladlux error amplifier
.subckt erramp AVDD AVSS INP INM VC VR VREJ PRE PREB OF OFB IB_ERR

* bias from IB_ERR
* 10 uA diode, L 4 um for matching to its mirror
xmb0 IB_ERR IB_ERR AVSS AVSS sg13_hv_nmos w=8u l=4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* quarter of the reference, 2.5 uA
xmb1 bias_p IB_ERR AVSS AVSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* PMOS diode, 2.5 uA, same W/L ratio as the tail
xmb2 bias_p bias_p AVDD AVDD sg13_hv_pmos w=7.5u l=24u as=2.55p ad=2.55p ps=15.68u pd=15.68u
* tail gate filter
* The tails' gates sit on about 23 pF to AVDD. About 0.8 MOhm from the diode holds their
* gate-source voltage steady above 10 kHz, which halves the supply ripple on the drn nodes
* at 100 kHz but moves the supply rejection by only 0.3 dB (psrr deck, tt, sample 17).
* No DC flows.
* 0.8 MOhm
xrbf bias_p bias_pf AVSS rhigh w=0.5u l=256u
* fast-sink cascode bias, 2.5 uA
xmbc ncas bias_pf AVDD AVDD sg13_hv_pmos w=7.5u l=24u as=2.55p ad=2.55p ps=15.68u pd=15.68u
* narrow and long for about 1.6 V, which leaves the fast sink 0.65 to 0.85 V
xmnc ncas ncas AVSS AVSS sg13_hv_nmos w=2u l=40u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* split tail
* 10 uA, gm/ID near 2.6, fifteen fingers so that the fast-range source is three of them
* The mirrors and outputs carry a tenth and a hundredth of it, for the 30 pF integrator's
* slewing. At 7 uA the 50 uA power-up settled 30 us later (startup deck, sensitive range,
* slow_cold, 85 C).
xmt1 src_p bias_pf AVDD AVDD sg13_hv_pmos w=63u l=48u ng=15 as=11.424p ad=11.424p ps=72.64u pd=72.64u
* 10 uA, matched to the other half
xmt2 src_n bias_pf AVDD AVDD sg13_hv_pmos w=63u l=48u ng=15 as=11.424p ad=11.424p ps=72.64u pd=72.64u

* input pair
* 280 um2 for offset, gm/ID near 8.5
xm1 drn_a INP src_p AVDD sg13_hv_pmos w=70u l=4u ng=10 as=14.28p ad=11.9p ps=88.08u pd=73.4u
* 280 um2 for offset, gm/ID near 8.5
xm2 drn_b INM src_n AVDD sg13_hv_pmos w=70u l=4u ng=10 as=14.28p ad=11.9p ps=88.08u pd=73.4u
* source degeneration
* About 112 kOhm sets the amplifier's Gm, and with the 30 pF integrator the loop's
* crossover. With 83 kOhm the fast range's corner reached 11.8 kHz (ambient, fast_hot,
* -40 C). It carries no DC at balance, so 1 um width is kept for a low body capacitance.
xrdeg src_p src_n AVSS rhigh w=1u l=75u b=0

* side A, first division
* The first division is built from 6 um x 50 um units, with the diode as five parallel
* units and the 1/10 output as two in series, so no device is narrower than 6 um.
* The stack reads about 3% high, equally on both sides, and rdeg absorbs it.
* Keep the units short: at 75 um the drn nodes lagged 47 degrees at 300 kHz in the fast
* range, and the loop lifted the 300 kHz reference over the model's (AC run of the ambient
* deck, slow_cold, -40 C).
* diode, five units
xm3 drn_a drn_a AVSS AVSS sg13_hv_nmos w=30u l=50u ng=5 as=6.12p ad=6.12p ps=38.04u pd=38.04u
* 1/10, upper unit of two in series
xm5a fold_a drn_a stk_a AVSS sg13_hv_nmos w=6u l=50u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 1/10, lower unit
xm5b stk_a drn_a AVSS AVSS sg13_hv_nmos w=6u l=50u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* fast-range sink, one unit, a fifth of side A
* The fast range takes its extra Gm here, ahead of the slow mirrors. Only side A can
* sink from its own diode, so a fixed fifth of the tail on side B balances it.
xm12x ca_a drn_a AVSS AVSS sg13_hv_nmos w=6u l=50u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* cascode, gm/ID near 15
* With 50 uA of ambient VC sits 0.7 V below VR. Uncascoded, the fast-range outputs
* followed it and put 2.8 mV of offset on the fast range (ambient, slow_cold, 85 C).
xmca ext_a ncas ca_a AVSS sg13_hv_nmos w=4.5u l=1u as=1.53p ad=1.53p ps=9.68u pd=9.68u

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
* diode, ten 2 um fingers
xm11 mir_a mir_a AVSS AVSS sg13_hv_nmos w=20u l=250u ng=10 as=4.08p ad=3.4p ps=28.08u pd=23.4u

* side A, output
* 1/10 of the diode, on VC in both ranges
* 2 um holds the kit's 3 nm width error to 0.15% of the output current.
xm12s cs_a mir_a AVSS AVSS sg13_hv_nmos w=2u l=250u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* cascode on ncas, a low-impedance source for the mirror feedforward
xm12c VC ncas cs_a AVSS sg13_hv_nmos w=6u l=1u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* side B, first division
* diode, same as side A
xm4 drn_b drn_b AVSS AVSS sg13_hv_nmos w=30u l=50u ng=5 as=6.12p ad=6.12p ps=38.04u pd=38.04u
* 1/10, upper unit of two in series
xm6a mir_b drn_b stk_b AVSS sg13_hv_nmos w=6u l=50u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* 1/10, lower unit
xm6b stk_b drn_b AVSS AVSS sg13_hv_nmos w=6u l=50u as=2.04p ad=2.04p ps=12.68u pd=12.68u
* PMOS diode, one long device like mir_a
* diode, ten 3 um fingers
xm7 mir_b mir_b AVDD AVDD sg13_hv_pmos w=30u l=120u ng=10 as=6.12p ad=5.1p ps=40.08u pd=33.4u

* side B, outputs
* 1/10 of the diode, on VC in both ranges, 3 um wide like its diode's fingers
xm8s VC mir_b AVDD AVDD sg13_hv_pmos w=3u l=120u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* fast-range source, three tail fingers, balances the fast-range sink
xm8x ca_b bias_pf AVDD AVDD sg13_hv_pmos w=12.6u l=48u ng=3 as=2.856p ad=2.856p ps=18.16u pd=18.16u
* cascode on the tail gate, gm/ID near 15, body on its source, leaves the fingers 0.65 V or more
xmcb ext_b bias_pf ca_b ca_b sg13_hv_pmos w=15u l=1u ng=2 as=5.1p ad=2.55p ps=31.36u pd=15.68u
* drn lead, fast range
* The fast-range sink follows drn_a, whose pole near 600 kHz lagged the fast range by
* 30 degrees at 300 kHz. drn_b has the same pole and the opposite sign, so a fifth of a
* drn node's gate capacitance from drn_b cancels it. It feeds the sink cascode's source,
* which does not move at a range change. Never feed the source cascode's source: it
* follows AVDD, and there the capacitor held the supply rejection at 24 dB at 100 kHz
* (psrr deck, tt, sample 17).
* 1.35 pF
xcfx drn_b ca_a cap_cmim w=30u l=30u

* mirror feedforward
* The mirror gates, tens of pF at 1 uA, lag the rejection loop by 20 to 40 degrees at
* its 7 to 11 kHz crossover, and alone they peaked the response by 3 to 4 dB (ambient
* deck, tt and fast_hot, 85 C). drn_b carries side B's signal ahead of the mirrors, so
* this network adds the current that the mirror gates hold back, and the sum stays
* within 7% and 3 degrees of its low-frequency value up to 100 kHz (erramp alone, tt,
* 27 C). 0.8 MOhm sets the gain above 25 kHz, 4.7 pF the corner. No DC flows, so a
* narrow rhigh serves.
* Feed the output cascode's source, never VC: on VC the network drew a current from VC's
* own supply ripple, which cost 4.5 dB of supply rejection at 100 kHz (psrr deck, tt,
* sample 17).
* 0.8 MOhm
xrff drn_b ffm AVSS rhigh w=0.5u l=250u
* 4.7 pF
xcff ffm cs_a cap_cmim w=56u l=56u

* steer the fast-range outputs
* Both outputs stay biased in both ranges and are only steered, so no gate moves at a
* range change. In the sensitive range the sink is dumped to AVDD and the source to
* AVSS. Their drain charges have opposite signs when they join VC, so they nearly cancel.
* minimum-size switch to VC, fast range
xsa_n ext_a OF VC AVSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* minimum-size switch to VC, fast range
xsa_p ext_a OFB VC AVDD sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* dump to AVDD, sensitive range
* L 10 um limits the crowbar from VC through the switch pair while OF moves.
* It still carries 2 uA with about 0.25 V drop.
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
* 2 um, settles 30 pF well inside the reset
xpre_n VC PRE VR AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 2 um, conducts when VR is high
xpre_p VC PREB VR AVDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* reference filter
* The rejection pair's reference gate sees VR, filtered like VC. A bare VREJ follows
* AVDD and held the supply rejection at 27 dB; the 4 kHz filter raised it to 53 dB.
* 1.33 MOhm, no DC, so a narrow rhigh serves
* With 30 pF it keeps VR's 40 us time constant. At 2 MOhm VR recovered more slowly from
* the power-up swing, and the 50 uA power-up settled in 455 us instead of 389 us
* (startup deck, sensitive range, slow_cold, 85 C).
xrvr VREJ VR AVSS rhigh w=0.5u l=411u
* bypass during preset, so VR settles with VC inside the reset
xbyp_n VREJ PRE VR AVSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* bypass, PMOS half
xbyp_p VREJ PREB VR AVDD sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* equal to the integrator, so VR takes half of VC's power-up swing
* 10 pF, matches the first integrator third
xcvr1 VR AVSS cap_cmim w=81.65u l=81.65u
* 10 pF, matches the second integrator third
xcvr2 VR AVSS cap_cmim w=81.65u l=81.65u
* 10 pF, matches the third integrator third
xcvr3 VR AVSS cap_cmim w=81.65u l=81.65u

* integrator capacitor
* The capacitor returns to VR, so supply ripple that reaches VR through the filter
* moves both rejection gates together. Returned to AVSS, it reached VR alone and
* held the supply rejection at 24 dB at 100 kHz in the sensitive range.
* Supply ripple reaches VC as small currents, through the rejection pair's gate overlap
* and the PMOS junctions on VC, and VC less VR is that current over the integrator.
* 20 pF held the supply rejection at 42.1 dB at 100 kHz (psrr, slow_cold, sample 17);
* 30 pF gives 43.6 dB there.
* 10 pF, 81.65 um square at 1.5 fF/um2
xcint1 VC VR cap_cmim w=81.65u l=81.65u
* 10 pF, second third
xcint2 VC VR cap_cmim w=81.65u l=81.65u
* 10 pF, last third
xcint3 VC VR cap_cmim w=81.65u l=81.65u
.ends erramp

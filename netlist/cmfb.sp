* Amplifier output common-mode feedback
.subckt cmfb AVDD AVSS A_P A_N VCM NCM NB

* tails
* 20 uA tail, two units of the amplifier's bias diode
xmct1 ct1 NB AVSS AVSS sg13_hv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u
* 20 uA tail, two units
xmct2 ct2 NB AVSS AVSS sg13_hv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u

* sense pairs
* gm/ID 5 at 10 uA: low CMFB gain for phase margin
xmc1a cma A_P ct1 AVSS sg13_hv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* gm/ID 5 at 10 uA
xmc1b cmb VCM ct1 AVSS sg13_hv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* gm/ID 5 at 10 uA: low CMFB gain for phase margin
xmc2a cma A_N ct2 AVSS sg13_hv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u
* gm/ID 5 at 10 uA
xmc2b cmb VCM ct2 AVSS sg13_hv_nmos w=2.5u l=2u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* loads and output
* 20 uA diode
xmpd1 cma cma AVDD AVDD sg13_hv_pmos w=26u l=1u ng=2 as=8.84p ad=4.94p ps=53.36u pd=26.76u
* 20 uA diode, balances the pair drains
xmpd2 cmb cmb AVDD AVDD sg13_hv_pmos w=26u l=1u ng=2 as=8.84p ad=4.94p ps=53.36u pd=26.76u
* unity mirror of the sensed side
xmpm NCM cma AVDD AVDD sg13_hv_pmos w=26u l=1u ng=2 as=8.84p ad=4.94p ps=53.36u pd=26.76u
* 20 uA diode, two units; the amplifier's output sinks mirror it
xmnd NCM NCM AVSS AVSS sg13_hv_nmos w=5.6u l=0.7u ng=2 as=1.904p ad=1.064p ps=12.56u pd=6.36u
.ends cmfb

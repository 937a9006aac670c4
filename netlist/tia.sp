* Ladlux two-stage amplifier

.subckt tia AVDD AVSS Y_P Y_N A_P A_N NCM IB_TIA

* bias reference
* 10 uA unit, 2/0.5 um, also biases the CMFB tails
xmbias IB_TIA IB_TIA AVSS AVSS sg13_hv_nmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* first stage
* 60 uA tail, six units
xmtail tail IB_TIA AVSS AVSS sg13_hv_nmos w=12u l=0.5u ng=6 as=2.88p ad=2.28p ps=18.88u pd=14.28u
* gm/ID 10 at 30 uA, 1 um for gain
xm1p x1p Y_P tail AVSS sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* gm/ID 10 at 30 uA, 1 um for gain
xm1n x1n Y_N tail AVSS sg13_hv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u
* gm/ID 8 at 30 uA
xm3p x1p gload AVDD AVDD sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
* gm/ID 8 at 30 uA
xm3n x1n gload AVDD AVDD sg13_hv_pmos w=16u l=0.5u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u

* first-stage common mode
* The loads see their own drains through 200 kOhm, so the first stage
* is diode-loaded for common mode only. No DC flows in these resistors.
* 200 kOhm, narrow: no DC
xr3p x1p gload AVSS rhigh w=0.5u l=61.67u
* 200 kOhm, narrow: no DC
xr3n x1n gload AVSS rhigh w=0.5u l=61.67u

* second stage
* eight first-stage loads, 240 uA
xm5p A_N x1p AVDD AVDD sg13_hv_pmos w=128u l=0.5u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
* eight first-stage loads, 240 uA
xm5n A_P x1n AVDD AVDD sg13_hv_pmos w=128u l=0.5u ng=16 as=26.72p ad=24.32p ps=150.7u pd=134.1u
* The output CMFB (cmfb) sets every sink through NCM. A fixed share would hold A
* low with the first stage off at power-up, a stable latch found in simulation.
* 240 uA, twelve times the CMFB diode
xm6p A_P NCM AVSS AVSS sg13_hv_nmos w=67.2u l=0.7u ng=24 as=13.61p ad=12.77p ps=82.52u pd=76.32u
* 240 uA, twelve times the CMFB diode
xm6n A_N NCM AVSS AVSS sg13_hv_nmos w=67.2u l=0.7u ng=24 as=13.61p ad=12.77p ps=82.52u pd=76.32u

* Miller compensation
* The RGC's current gain rises by up to 3.5 dB near 33 MHz with the photodiode at
* fast_hot, and the fast range peaked by 3.3 dB there (AC run at the kept code, 85 C).
* A zero near 20 MHz, with less Miller capacitance, rolls the fast loop off over that
* rise, and 0.6 pF across the fast string takes the rest.
* The zero resistor is rsil. rhigh moved it more than two to one over the corners and
* temperature, and at slow_cold and -40 C the larger value left 51 degrees.
* 7.9 kOhm, about 15/gm5
xrzp x1p zp AVSS rsil w=1u l=1150u
* 1.09 pF, GBW near 45 MHz with gm1 300 uS
xccp zp A_N cap_cmim w=27u l=27u
* 7.9 kOhm, as on the P side
xrzn x1n zn AVSS rsil w=1u l=1150u
* 1.09 pF, as on the P side
xccn zn A_P cap_cmim w=27u l=27u

.ends tia

* Input common-mode servo
.subckt cmservo AVDD AVSS Y_P Y_N VCM PY NSK

* tail
* half a unit of the sink reference, 5 uA
xmst st NSK st_s AVSS sg13_hv_nmos w=2u l=4u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* 20 kOhm, 0.1 V
xrst st_s AVSS AVSS rhigh w=2u l=28.3u

* sense pair
* Keep the servo's gm low so that its loop through Rf/2 crosses over near 2 MHz.
* long and narrow for low gm
xmsa1 sd Y_P st AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* matches xmsa1
xmsa2 sd Y_N st AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* matches xmsa1
xmsb1 PY VCM st AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* matches xmsa1
xmsb2 PY VCM st AVSS sg13_hv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* mirror load
* small mirror load, 2.5 uA
xmld sd sd AVDD AVDD sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* matches xmld
xmlo PY sd AVDD AVDD sg13_hv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* about 4.6 pF dominant pole, tied to AVDD like the PMOS gates it holds
xco PY AVDD cap_cmim w=55u l=55u
.ends cmservo

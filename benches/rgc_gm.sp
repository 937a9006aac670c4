Ladlux rgc rejection-pair transconductance
.include $ROOT/netlist/rgc.sp

* bias at the whole-circuit operating point of the typical corner
* The PMOS gates are held below AVDD, so their drive does not move with the supply.
vavdd avdd 0 {vdd}
vinp in_p 0 1.145
vinn in_n 0 1.145
vxsp xs_p 0 1.145
vxsn xs_n 0 1.145
vyp y_p 0 1.744
vyn y_n 0 1.744
vvc vc 0 1.773 ac 0.5
vvr vr 0 1.773 ac 0.5 180
vlift vlift 0 0.321
vnsk nsk 0 1.191
vpbl avdd pbl 1.271
vpy avdd py 1.774

* tail reference as in bias, one finger of the tail, so that the tail carries 150 uA at every corner
inref avdd nt 10u
xmref nt nt 0 0 sg13_hv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xdut avdd 0 in_p in_n xs_p xs_n y_p y_n vc vr vlift nsk pbl py nt rgc

.control
set num_threads=1
save i(vinp) i(vinn)

* differential drive of one volt, differential drain current
ac lin 1 1k 1k
let gm_us = -real(i(vinp) - i(vinn))*1e6
echo "rejection_gm_us = $&gm_us"
.endc
.end

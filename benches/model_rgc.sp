Ladlux model block run: rgc with the photodiode
.include $ROOT/netlist/ladlux_core.sp
.include $ROOT/benches/fixture.inc
.include operating_point.inc

* pins held at the front end's operating point
vavdd avdd 0 {op_avdd}
vyp y_p 0 {op_y_p}
vyn y_n 0 {op_y_n}
vvc vc 0 {op_vc}
vvr vr 0 {op_vr}
vlift vlift 0 {op_vlift}
vnsk nsk 0 {op_nsk}
vpbl pbl 0 {op_pbl}
vpy py 0 {op_py}
vnt nt 0 {op_nt}

* core, input pads and photodiode as in the front end
xdut avdd 0 in_p in_n in_p in_n y_p y_n vc vr vlift nsk pbl py nt rgc
cw_in_p in_p 0 150f
cw_in_n in_n 0 150f
xpd in_p in_n pd_k pd_a photodiode
ipd pd_k pd_a dc 0 ac 1

.control
set num_threads=1
save i(vyp) i(vyn) v(in_p) v(in_n)

* current gain and input resistance from the photocurrent
ac dec 20 1k 1g
let h = (i(vyp)-i(vyn))/2
let rin = -real(v(in_p)-v(in_n))/2
wrdata rgc_gain.txt h
meas ac rin_m find rin at=100k
echo "rin_ohm = $&rin_m"

* rejection pair, VC against VR
alter ipd acmag=0
alter vvc acmag=1
ac lin 1 1k 1k
let grej = real((i(vyp)-i(vyn))/2)
echo "rej_gain_s = $&grej"

* admittance at Y, differential drive
alter vvc acmag=0
alter vyp acmag=0.5
alter vyn acmag=-0.5
ac dec 20 1k 1g
let yout = -i(vyp)/0.5
wrdata rgc_output.txt yout

.endc
.end

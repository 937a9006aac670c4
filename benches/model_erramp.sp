Ladlux model block run: error amplifier
.include operating_point.inc

* pins held at the front end's operating point
vavdd avdd 0 {op_avdd}
vibe ib_err 0 {op_ib_err}
vvrej vrej 0 {op_vrej}
vvr vr 0 {op_vr}
vvc vc 0 {op_vc}
vpre pre 0 {op_pre}
vpreb preb 0 {op_preb}
vof of 0 {op_of}
vofb ofb 0 {op_ofb}
voutp out_p 0 {op_out_p}
voutn out_n 0 {op_out_n}

* The inputs are crossed as in the front end.
xerr avdd 0 out_n out_p vc vr vrej pre preb of ofb ib_err erramp

.control
set num_threads=1
save i(vvc)

* transconductance from the differential output into VC
alter voutp acmag=0.5
alter voutn acmag=-0.5
ac lin 1 1k 1k
let gm = real(i(vvc))
echo "gm_err_s = $&gm"

* integrator capacitance at VC, against VR
alter voutp acmag=0
alter voutn acmag=0
alter vvc acmag=1
ac lin 1 100k 100k
let cint = -imag(i(vvc))/(2*pi*100k)
echo "cint_f = $&cint"
.endc
.end

Ladlux model block run: amplifier open loop, strings and followers
.include $ROOT/netlist/ladlux_core.sp
.include $ROOT/benches/static_ctrl.inc
.include operating_point.inc
.include $ROOT/benches/model_amplifier.inc

vavdd avdd 0 {op_avdd}
vdvdd dvdd 0 {dvdd}

* The strings' Y ends are held apart from the amplifier inputs, so that the
* amplifier runs open loop with its feedback network as its load.
vyp y_p 0 {op_y_p}
vyn y_n 0 {op_y_n}
vysp ys_p 0 {op_y_p}
vysn ys_n 0 {op_y_n}

xamp avdd dvdd y_p y_n ys_p ys_n a_p a_n out_p out_n model_amplifier
iout out_p out_n dc 0

.control
set num_threads=1
save v(a_p) v(a_n) v(out_p) v(out_n) i(vysp)

* open-loop gain, feedback resistance and follower gain
alter vyp acmag=0.5
alter vyn acmag=-0.5
ac dec 20 1k 1g
let a = v(a_p)-v(a_n)
let am = mag(a)
let gf = real(i(vysp)/v(a_p))
let buf = (v(out_p)-v(out_n))/a
let abuf = real(buf)
wrdata amp_gain.txt a
wrdata follower.txt buf
meas ac a0_m find am at=1k
meas ac am_1meg find am at=1meg
let gbw = am_1meg*1meg
meas ac fu when am=1 fall=1
meas ac gf_m find gf at=1k
meas ac abuf_m find abuf at=1k
echo "a0 = $&a0_m"
echo "gbw_hz = $&gbw"
echo "fu_hz = $&fu"
echo "gf_s = $&gf_m"
echo "abuf = $&abuf_m"

* follower output resistance
alter vyp acmag=0
alter vyn acmag=0
alter iout acmag=1
ac lin 1 1meg 1meg
let rout = -real(v(out_p)-v(out_n))/2
echo "rout_ohm = $&rout"

* one more segment: the next tap
alter iout acmag=0
alter vyp acmag=0.5
alter vyn acmag=-0.5
let dv = @vdvdd[dc]
alter v.xamp.xlines.xctl.vct14 dc=0
alter v.xamp.xlines.xctl.vct15 dc=$&dv
ac lin 1 1k 1k
let gf15 = real(i(vysp)/v(a_p))
echo "gf15_s = $&gf15"
.endc
.end

Ladlux model block run: amplifier loop closed by its strings
.include $ROOT/netlist/ladlux_core.sp
.include $ROOT/benches/static_ctrl.inc
.include operating_point.inc
.include $ROOT/benches/model_amplifier.inc

vavdd avdd 0 {op_avdd}
vdvdd dvdd 0 {dvdd}

* Y is held at its operating point through 1 GH, open above a few hertz, and
* driven by a test current with its wire load.
vyp y_pdc 0 {op_y_p}
vyn y_ndc 0 {op_y_n}
ly_p y_pdc y_p 1g
ly_n y_ndc y_n 1g
cw_y_p y_p 0 20f
cw_y_n y_n 0 20f
iy y_p y_n dc 0 ac 1

xamp avdd dvdd y_p y_n y_p y_n a_p a_n out_p out_n model_amplifier

.control
set num_threads=1
save v(a_p) v(a_n) v(y_p) v(y_n)

* transimpedance to A and impedance at Y, per side, for the current into Y_P
ac dec 20 1k 1g
let za = -(v(a_p)-v(a_n))/2
let zy = -(v(y_p)-v(y_n))/2
wrdata loop_output.txt za
wrdata loop_input.txt zy
let zlow = real(za)
meas ac zlow_m find zlow at=1k
echo "loop_zt_ohm = $&zlow_m"
.endc
.end

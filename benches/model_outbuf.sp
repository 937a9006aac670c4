Ladlux model block run: follower swing
.include $ROOT/netlist/ladlux_core.sp
.include operating_point.inc

* pins held at the front end's operating point
vavdd avdd 0 {op_avdd}
vibb ib_buf 0 {op_ib_buf}
vap a_p 0 {op_a_p}
van a_n 0 {op_a_n}

* followers with their loads in the front end
xbuf avdd 0 a_p a_n out_p out_n ib_buf outbuf
xisop out_p avdd 0 isolbox w=20u l=18u
xison out_n avdd 0 isolbox w=20u l=18u
cload out_p out_n 0.5p

.control
set num_threads=1
save v(out_p)

* sweep one follower's input from ground to AVDD
let top = @vavdd[dc]
dc vap 0 $&top 0.01
let gain = deriv(v(out_p))
meas dc gain_mid find gain at=1.5
let knee = gain - 0.5*gain_mid
meas dc low_m find v(out_p) when knee=0 rise=1
let near = top - 0.02
meas dc high_m find v(out_p) at=$&near
echo "vout_low = $&low_m"
echo "vout_high = $&high_m"
.endc
.end

Ladlux level shifter flip margin and delays

* supplies
vavdd avdd_src 0 {vdd}
ravdd avdd_src avdd 0.2
vdvdd dvdd_src 0 {dvdd}
rdvdd dvdd_src dvdd 0.2

* tap line from a DVDD-level cell behind 1 kOhm
* The input first ramps up and down over 1 us each, so that the latch flips at
* its static trip point, then steps with 1 ns edges for the delays.
vin in_src 0 pwl(0 0 0.1u 0 1.1u {dvdd} 1.3u {dvdd} 2.3u 0 2.5u 0 2.501u {dvdd} 2.6u {dvdd} 2.601u 0 2.8u 0)
rin in_src in 1k

* shifter under test
xdut avdd 0 dvdd in out outb lvlshift

* load: the switches of one tap in both strings, channels at mid-supply
vstring string 0 {vdd/2}
xsens_n1 string out string_a 0 sg13_hv_nmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsens_n2 string out string_b 0 sg13_hv_nmos w=0.3u l=0.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfast_n1 string out string_a 0 sg13_hv_nmos w=3u l=0.6u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfast_n2 string out string_b 0 sg13_hv_nmos w=3u l=0.6u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xsens_p1 string outb string_a avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xsens_p2 string outb string_b avdd sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xfast_p1 string outb string_a avdd sg13_hv_pmos w=40u l=0.4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
xfast_p2 string outb string_b avdd sg13_hv_pmos w=40u l=0.4u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
* tap segments behind the switches
rstring_a string_a string 600
rstring_b string_b string 600
* estimated tap line wires
cw_out out 0 5f
cw_outb outb 0 5f

.control
set num_threads=1
save v(in) v(out) v(outb) v(xdut.in_b)
tran 0.1n 2.8u 0 1n
let avdd_level = @vavdd[dc]
let dvdd_level = @vdvdd[dc]
let out_half = avdd_level/2
let in_half = dvdd_level/2

* gate voltage of the pull-down that wins, when the output crosses mid-supply
meas tran flip_up when v(out)=$&out_half rise=1 from=0.1u to=1.3u
meas tran gate_up find v(in) at=flip_up
meas tran flip_down when v(out)=$&out_half fall=1 from=1.3u to=2.5u
meas tran gate_down find v(xdut.in_b) at=flip_down
let margin_up = (dvdd_level - gate_up)*1000
let margin_down = (dvdd_level - gate_down)*1000
echo "flip_margin_mv = $&margin_up"
echo "flip_margin_mv = $&margin_down"

* delays from the input pin to each output, for a rising and a falling input
meas tran out_rise trig v(in) val=$&in_half rise=2 targ v(out) val=$&out_half rise=2
meas tran outb_fall trig v(in) val=$&in_half rise=2 targ v(outb) val=$&out_half fall=2
meas tran out_fall trig v(in) val=$&in_half fall=2 targ v(out) val=$&out_half fall=2
meas tran outb_rise trig v(in) val=$&in_half fall=2 targ v(outb) val=$&out_half rise=2
let delay_rise = max(out_rise, outb_fall)*1e9
let delay_fall = max(out_fall, outb_rise)*1e9
echo "delay_ns = $&delay_rise"
echo "delay_ns = $&delay_fall"
.endc
.end

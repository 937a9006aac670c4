Ladlux rgc input capacitance balance
.include $ROOT/netlist/rgc.sp

* The block is unpowered, with every other pin grounded: no transconductance
* then enters the reading, which biased and with the booster loops open was
* dominated by the gate nodes' slow poles and moved by picofarads between corners.
vinp in_p 0 0
vinn in_n 0 0
xdut 0 0 in_p in_n 0 0 0 0 0 0 0 0 0 0 0 rgc

.control
set num_threads=1
save i(vinp) i(vinn)

* drive each input alone at 1 MHz, the other held
alter vinp acmag=1
ac lin 1 1meg 1meg
let cp = -imag(i(vinp))/(2*pi*1e6)*1e15
echo "in_p_ff = $&cp"
alter vinp acmag=0
alter vinn acmag=1
ac lin 1 1meg 1meg
let cn = -imag(i(vinn))/(2*pi*1e6)*1e15
let balance = ac1.cp - cn
echo "in_n_ff = $&cn"
echo "input_cap_balance_ff = $&balance"
.endc
.end

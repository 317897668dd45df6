* noload: the front end with no load, every pump node precharged at its share of 2N V_a' (an upper bound)
* Rendered by discus_pump from templates/benches/noload.sp.j2; do not edit.
* signoff supplies .param frf vrf cload vwake vdd, the models, the temperature and the
* frontend netlist. discus_pump.noload adds the well junctions, the corner's precharge
* (benches/noload.json) and one line a device and pair of terminals at the marks below.
* With no load the output's time constant is tens of milliseconds, so no run reaches its
* DC value. From the upper bound VOUT must fall, and each device's largest terminal
* voltage over the run then bounds what it sees at no load.
* The precharge holds the pump's nodes in the operating point, and the run starts from it.
* Run: {{ tstop_us }} us; VOUT is averaged over {{ periods }} RF periods from {{ first_us }} us and over the last {{ periods }}.
Xdut RF VOUT VREF WAKE VDD 0 frontend
Vrf RF 0 SIN(0 {vrf} {frf})
Vdd VDD 0 {vdd}
Vref VREF 0 {vwake}
Cload VOUT 0 {cload}
.csparam nl_frf = {frf}
* PRECHARGE
.option method=gear rshunt=1e12
.tran {1 / ({{ steps_per_period }} * frf)} {{ tstop_us }}u 0 {1 / ({{ steps_per_period }} * frf)}
.control
set num_threads=1
run
let nl_window = {{ periods }} / nl_frf
let nl_t0 = {{ first_us }}e-6
let nl_t1 = nl_t0 + nl_window
let nl_t3 = {{ tstop_us }}e-6
let nl_t2 = nl_t3 - nl_window
meas tran vout_first avg v(vout) from=$&nl_t0 to=$&nl_t1
meas tran vout_last avg v(vout) from=$&nl_t2 to=$&nl_t3
meas tran vout_max max v(vout)
echo "vout_first = $&vout_first"
echo "vout_last = $&vout_last"
echo "vout_max = $&vout_max"
* DEVICE VOLTAGES
.endc
.end

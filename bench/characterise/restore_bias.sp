* characterisation: clock restore self-bias at its input common mode

.include bench.inc
vdd vdd 0 {vdd}
vsp in_p 0 0.5
vsn in_n 0 0.5
xrestore in_p in_n trunk trunk_b vdd 0 rx_clock_restore

.control
set num_threads=1
op
let gp = v(xrestore.gp)
echo "result bias $&gp"
.endc
.end

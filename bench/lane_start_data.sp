* Lane start: operating point of the data lane's front end and clock path

* corner, netlist and lane settings, written by bench/lane.sh
.include lane_setup.inc

* trained codes and the levels of the first start, written by bench/lane.sh
.include lane_codes.inc
.include lane_levels.inc

* the front end and clock path of rx_data_lane, with its instance and net names
.subckt rx_data_start pad bias_cg bias_tail clock boost3 boost2 boost1 boost0
+ delay_even6 delay_even5 delay_even4 delay_even3 delay_even2 delay_even1 delay_even0
+ delay_odd6 delay_odd5 delay_odd4 delay_odd3 delay_odd2 delay_odd1 delay_odd0 vdd vss
xpad pad pad_core vdd vss pad_esd
xtermination pad_core bias_cg termination termination_ref vdd vss rx_termination
xctle termination termination_ref bias_tail boost3 boost2 boost1 boost0 ctle_p ctle_n vdd vss rx_ctle
xbuffer clock line_in vdd vss rx_clock_buffer
xline line_in tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 vdd vss rx_delay_coarse
xphase_even tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ delay_even6 delay_even5 delay_even4 delay_even3 delay_even2 delay_even1 delay_even0
+ clock_even clock_even_b vdd vss rx_interpolator
xphase_odd tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ delay_odd6 delay_odd5 delay_odd4 delay_odd3 delay_odd2 delay_odd1 delay_odd0
+ clock_odd clock_odd_b vdd vss rx_interpolator
.ends

* supply and the first start's bias and clock levels
vdd vdd 0 {vdd}
vbias_cg bias_cg 0 {bias_cg_level}
vbias_tail bias_tail 0 {bias_tail_level}
vforwarded forwarded 0 {forwarded_level}

* data lane, its line end held by 50 ohm
xdata rx_data bias_cg bias_tail forwarded boost3 boost2 boost1 boost0
+ delay_even6 delay_even5 delay_even4 delay_even3 delay_even2 delay_even1 delay_even0
+ delay_odd6 delay_odd5 delay_odd4 delay_odd3 delay_odd2 delay_odd1 delay_odd0
+ vdd 0 rx_data_start
rdata_far rx_data 0 {50*rscale}

* 1 Gohm on every node, a nanoamp at most, lets gmin stepping finish at ff
.options rshunt=1e9

.control
set num_threads=1
op
print all
.endc
.end

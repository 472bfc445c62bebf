* Transmitter of one data wire and the forwarded clock
.subckt tx_slice clock_in reset d7 d6 d5 d4 d3 d2 d1 d0 enable3 enable2 enable1 enable0 pad_data pad_clock clock_1p5 vdd_data vdd_clock vss

* clocks, counted on the data supply
* clock_1p5 is also the word clock for the logic. Reset holds both dividers
* low, and the first clock_6 rising edge after its release raises clock_3.
Xclock_buffer clock_in clock_6 clock_6_b vdd_data vss tx_clock_buffer
Xdivide_3 clock_6 clock_6_b reset clock_3 clock_3_b vdd_data vss clock_divider
Xdivide_1p5 clock_3 clock_3_b reset clock_1p5 clock_1p5_b vdd_data vss clock_divider

* data path
Xserializer d7 d6 d5 d4 d3 d2 d1 d0 clock_1p5 clock_3 clock_6 clock_6_b data_even data_odd vdd_data vss tx_serializer

* 10 um runs to the data driver
cdata_even data_even vss {2f*cscale}
cdata_odd data_odd vss {2f*cscale}

Xdata_driver data_even data_odd clock_6 clock_6_b enable3 enable2 enable1 enable0 line_data vdd_data vss tx_driver
Xdata_pad pad_data line_data vdd_data vss pad_esd

* forwarded clock
Xclock_driver clock_6 clock_6_b line_clock vdd_clock vss tx_driver_clock
Xclock_pad pad_clock line_clock vdd_clock vss pad_esd
.ends

* The same transmitter with all four segment groups on one enable, for the lane. With
* every group enabled the groups switch together, so one group of eight has the same
* waveforms with a quarter of the devices (device multiplicity is exact).
.subckt tx_slice_enabled clock_in reset d7 d6 d5 d4 d3 d2 d1 d0 enable pad_data pad_clock clock_1p5 vdd_data vdd_clock vss

* clocks, counted on the data supply
Xclock_buffer clock_in clock_6 clock_6_b vdd_data vss tx_clock_buffer
Xdivide_3 clock_6 clock_6_b reset clock_3 clock_3_b vdd_data vss clock_divider
Xdivide_1p5 clock_3 clock_3_b reset clock_1p5 clock_1p5_b vdd_data vss clock_divider

* data path
Xserializer d7 d6 d5 d4 d3 d2 d1 d0 clock_1p5 clock_3 clock_6 clock_6_b data_even data_odd vdd_data vss tx_serializer
cdata_even data_even vss {2f*cscale}
cdata_odd data_odd vss {2f*cscale}

* data driver, eight segments and the back termination
Xdata_segments data_even data_odd clock_6 clock_6_b enable line_data vdd_data vss tx_driver_segment units=8
rdata_term line_data vss {50*rscale}
Xdata_pad pad_data line_data vdd_data vss pad_esd

* forwarded clock
Xclock_driver clock_6 clock_6_b line_clock vdd_clock vss tx_driver_clock
Xclock_pad pad_clock line_clock vdd_clock vss pad_esd
.ends

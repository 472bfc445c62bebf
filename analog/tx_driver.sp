* Eight-segment charge-pump transmitters with their back terminations

* Data driver in binary-weighted groups of 4, 2, 1 and 1 segments. A swing
* of n segments is set as n = 4 enable3 + 2 enable2 + enable1 + enable0, so
* 5 segments are enable3 and enable0, and 8 are all four.
.subckt tx_driver data_even data_odd clock_6 clock_6_b enable3 enable2 enable1 enable0 line vdd vss

* segment groups
Xgroup3 data_even data_odd clock_6 clock_6_b enable3 line vdd vss tx_driver_segment units=4
Xgroup2 data_even data_odd clock_6 clock_6_b enable2 line vdd vss tx_driver_segment units=2
Xgroup1 data_even data_odd clock_6 clock_6_b enable1 line vdd vss tx_driver_segment units=1
Xgroup0 data_even data_odd clock_6 clock_6_b enable0 line vdd vss tx_driver_segment units=1

* back termination
rterm line vss {50*rscale}
.ends

* Forwarded-clock driver, all eight segments in one group, sending a one on
* every even bit and a zero on every odd bit
.subckt tx_driver_clock clock_6 clock_6_b line vdd vss

Xsegments vdd vss clock_6 clock_6_b vdd line vdd vss tx_driver_segment units=8

* back termination
rterm line vss {50*rscale}
.ends

* Eight-segment charge-pump transmitter with its back termination
.subckt tx_driver data_even data_odd clock_6 clock_6_b enable7 enable6 enable5 enable4 enable3 enable2 enable1 enable0 line vdd vss

* segments
Xsegment7 data_even data_odd clock_6 clock_6_b enable7 line vdd vss tx_driver_segment
Xsegment6 data_even data_odd clock_6 clock_6_b enable6 line vdd vss tx_driver_segment
Xsegment5 data_even data_odd clock_6 clock_6_b enable5 line vdd vss tx_driver_segment
Xsegment4 data_even data_odd clock_6 clock_6_b enable4 line vdd vss tx_driver_segment
Xsegment3 data_even data_odd clock_6 clock_6_b enable3 line vdd vss tx_driver_segment
Xsegment2 data_even data_odd clock_6 clock_6_b enable2 line vdd vss tx_driver_segment
Xsegment1 data_even data_odd clock_6 clock_6_b enable1 line vdd vss tx_driver_segment
Xsegment0 data_even data_odd clock_6 clock_6_b enable0 line vdd vss tx_driver_segment

* back termination
rterm line vss {50*rscale}
.ends

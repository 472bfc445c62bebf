* Bench clock to complementary CMOS 6 GHz

* Gates
.subckt tx_clock_buffer_inv a y vdd vss wn=2 wp=2
Np y a vdd vdd pmos_slvt l=20n nfin={wp}
Nn y a vss vss nmos_slvt l=20n nfin={wn}
.ends

.subckt tx_clock_buffer_pass a y vdd vss wn=2 wp=2
Np y vss a vdd pmos_slvt l=20n nfin={wp}
Nn y vdd a vss nmos_slvt l=20n nfin={wn}
.ends

.subckt tx_clock_buffer clock_in clock clock_b vdd vss

* input stage
Xinput clock_in input_b vdd vss tx_clock_buffer_inv wn=4 wp=4

* true path, three inversions
Xtrue_1 input_b true_1 vdd vss tx_clock_buffer_inv wn=4 wp=4
Xtrue_2 true_1 true_2 vdd vss tx_clock_buffer_inv wn=16 wp=16
Xtrue_3 true_2 clock vdd vss tx_clock_buffer_inv wn=64 wp=64

* complement path, a pass gate stands in for the missing inversion
Xcomplement_1 input_b complement_1 vdd vss tx_clock_buffer_pass wn=4 wp=4
Xcomplement_2 complement_1 complement_2 vdd vss tx_clock_buffer_inv wn=16 wp=16
Xcomplement_3 complement_2 clock_b vdd vss tx_clock_buffer_inv wn=64 wp=64

* skew trim, weak cross-coupled pairs
Xalign_1 true_2 complement_2 vdd vss tx_clock_buffer_inv wn=4 wp=4
Xalign_2 complement_2 true_2 vdd vss tx_clock_buffer_inv wn=4 wp=4
Xalign_3 clock clock_b vdd vss tx_clock_buffer_inv wn=12 wp=12
Xalign_4 clock_b clock vdd vss tx_clock_buffer_inv wn=12 wp=12

* 80 um run along both rows of eight driver segments
cwire clock vss {16f*cscale}
cwire_b clock_b vss {16f*cscale}
.ends

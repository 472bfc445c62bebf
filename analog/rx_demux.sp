* rx_demux
.subckt rx_demux_inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1
Np y a vdd vdd pmos_lvt l=20n nfin=1
.ends

.subckt rx_demux_clock_inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=2
.ends

.subckt rx_demux_pass a y on on_b vdd vss
Nn a on y vss nmos_lvt l=20n nfin=1
Np a on_b y vdd pmos_lvt l=20n nfin=1
.ends

.subckt rx_demux_dff d clock clock_b q vdd vss
* master, open while clock is low
xin d master clock_b clock vdd vss rx_demux_pass
xmaster master master_b vdd vss rx_demux_inv
xmaster_keep master_b master_fb vdd vss rx_demux_inv
xmaster_hold master_fb master clock clock_b vdd vss rx_demux_pass

* slave, open while clock is high
xout master_b slave clock clock_b vdd vss rx_demux_pass
xslave slave q vdd vss rx_demux_inv
xslave_keep q slave_fb vdd vss rx_demux_inv
xslave_hold slave_fb slave clock_b clock vdd vss rx_demux_pass
.ends

.subckt rx_demux d clock_6 clock_3 clock_1p5 q3 q2 q1 q0 vdd vss
* local clock phases
xc6_b clock_6 c6_b vdd vss rx_demux_clock_inv
xc6 c6_b c6 vdd vss rx_demux_clock_inv
xc3_b clock_3 c3_b vdd vss rx_demux_clock_inv
xc3 c3_b c3 vdd vss rx_demux_clock_inv
xc1p5_b clock_1p5 c1p5_b vdd vss rx_demux_clock_inv
xc1p5 c1p5_b c1p5 vdd vss rx_demux_clock_inv

* retime at mid-bit
* The dividers move clock_3 and clock_1p5 shortly after the rising edge of clock_6,
* so the stream is moved to its falling edge first. d must then be steady for about
* half a period either side of that edge, as a decision taken on the rising edge is.
xretime d c6_b c6 bit vdd vss rx_demux_dff

* 1:2 on clock_3, both halves aligned to its falling edge
xearly bit c3 c3_b early vdd vss rx_demux_dff
xlate bit c3_b c3 late vdd vss rx_demux_dff
xalign early c3_b c3 early_aligned vdd vss rx_demux_dff

* 2:4 on clock_1p5, outputs launched on its falling edge
* q0 is the earliest bit. The outputs change about 20 ps after clock_1p5 falls and are
* taken on its next rising edge, half a word period later.
xfirst early_aligned c1p5 c1p5_b first vdd vss rx_demux_dff
xsecond late c1p5 c1p5_b second vdd vss rx_demux_dff
xq0 first c1p5_b c1p5 q0 vdd vss rx_demux_dff
xq1 second c1p5_b c1p5 q1 vdd vss rx_demux_dff
xq2 early_aligned c1p5_b c1p5 q2 vdd vss rx_demux_dff
xq3 late c1p5_b c1p5 q3 vdd vss rx_demux_dff
.ends

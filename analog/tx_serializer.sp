* 8:2 CMOS serializer feeding the half-rate driver

* Gates
.subckt tx_serializer_inv a y vdd vss wn=2 wp=2
Np y a vdd vdd pmos_slvt l=20n nfin={wp}
Nn y a vss vss nmos_slvt l=20n nfin={wn}
.ends

.subckt tx_serializer_pass a y on on_b vdd vss wn=2 wp=2
Np y on_b a vdd pmos_slvt l=20n nfin={wp}
Nn y on a vss nmos_slvt l=20n nfin={wn}
.ends

.subckt tx_serializer_clocked_inv a y on on_b vdd vss
Np1 x a vdd vdd pmos_slvt l=20n nfin=1
Np2 y on_b x vdd pmos_slvt l=20n nfin=1
Nn2 y on z vss nmos_slvt l=20n nfin=1
Nn1 z a vss vss nmos_slvt l=20n nfin=1
.ends

* true and complement with matched delay
.subckt tx_serializer_clock_split a true complement vdd vss
Xtrue_1 a true_1 vdd vss tx_serializer_inv wn=2 wp=2
Xtrue true_1 true vdd vss tx_serializer_inv wn=6 wp=6
Xcomplement_1 a complement_1 vdd vdd vss vss tx_serializer_pass wn=2 wp=2
Xcomplement complement_1 complement vdd vss tx_serializer_inv wn=6 wp=6
.ends

* latch, open while on is high
.subckt tx_serializer_latch d q q_b on on_b vdd vss
Xin d node on on_b vdd vss tx_serializer_pass wn=2 wp=2
Xstore node q_b vdd vss tx_serializer_inv wn=2 wp=2
Xhold q_b node on_b on vdd vss tx_serializer_clocked_inv
Xout q_b q vdd vss tx_serializer_inv wn=2 wp=2
.ends

* flop, captures on the rising edge of clock
.subckt tx_serializer_flop d q q_b clock clock_b vdd vss
Xmaster d master master_b clock_b clock vdd vss tx_serializer_latch
Xslave master q q_b clock clock_b vdd vss tx_serializer_latch
.ends

* 2:1 mux, a while select is high
.subckt tx_serializer_mux a_b b_b y select select_b vdd vss
Xa a_b node select select_b vdd vss tx_serializer_pass wn=2 wp=2
Xb b_b node select_b select vdd vss tx_serializer_pass wn=2 wp=2
Xout node y vdd vss tx_serializer_inv wn=2 wp=2
.ends

.subckt tx_serializer d7 d6 d5 d4 d3 d2 d1 d0 clock_1p5 clock_3 clock_6 clock_6_b data_even data_odd vdd vss

* local clocks
Xsplit_1p5 clock_1p5 c1p5 c1p5_b vdd vss tx_serializer_clock_split
Xsplit_3 clock_3 c3 c3_b vdd vss tx_serializer_clock_split

* word capture on the rising edge of clock_1p5
* Launch d on the falling edge of clock_1p5, so it has about 330 ps of setup
* and of hold. Bit d0 of a word goes out in the clock_6 high phase three
* clock_6 periods after the clock_6 edge that raised clock_1p5.
Xword0 d0 w0 w0_b c1p5 c1p5_b vdd vss tx_serializer_flop
Xword1 d1 w1 w1_b c1p5 c1p5_b vdd vss tx_serializer_flop
Xword2 d2 w2 w2_b c1p5 c1p5_b vdd vss tx_serializer_flop
Xword3 d3 w3 w3_b c1p5 c1p5_b vdd vss tx_serializer_flop
Xword4 d4 w4 w4_b c1p5 c1p5_b vdd vss tx_serializer_flop
Xword5 d5 w5 w5_b c1p5 c1p5_b vdd vss tx_serializer_flop
Xword6 d6 w6 w6_b c1p5 c1p5_b vdd vss tx_serializer_flop
Xword7 d7 w7 w7_b c1p5 c1p5_b vdd vss tx_serializer_flop

* 8:4, first half of the word while clock_1p5 is high
Xmux_a w0_b w4_b pair_a c1p5 c1p5_b vdd vss tx_serializer_mux
Xmux_b w2_b w6_b pair_b c1p5 c1p5_b vdd vss tx_serializer_mux
Xmux_c w1_b w5_b pair_c c1p5 c1p5_b vdd vss tx_serializer_mux
Xmux_d w3_b w7_b pair_d c1p5 c1p5_b vdd vss tx_serializer_mux

* retime on the falling edge of clock_3, midway between clock_1p5 edges
Xretime_a pair_a quad_a quad_a_b c3_b c3 vdd vss tx_serializer_flop
Xretime_b pair_b quad_b quad_b_b c3_b c3 vdd vss tx_serializer_flop
Xretime_c pair_c quad_c quad_c_b c3_b c3 vdd vss tx_serializer_flop
Xretime_d pair_d quad_d quad_d_b c3_b c3 vdd vss tx_serializer_flop

* second bits of each pair wait half a clock_3 period
Xdelay_b quad_b late_b late_b_b c3 c3_b vdd vss tx_serializer_latch
Xdelay_d quad_d late_d late_d_b c3 c3_b vdd vss tx_serializer_latch

* 4:2
Xmux_even quad_a_b late_b_b stream_even c3 c3_b vdd vss tx_serializer_mux
Xmux_odd quad_c_b late_d_b stream_odd c3 c3_b vdd vss tx_serializer_mux

* final retime on clock_6
* Both streams are sampled at the rising edge of clock_6. The even latch then
* opens on the falling edge, so data_even changes while clock_6 is low and
* data_odd changes while clock_6 is high, each outside its drive half-cycle.
Xfinal_even stream_even even even_b clock_6_b clock_6 vdd vss tx_serializer_latch
Xfinal_odd stream_odd odd odd_b clock_6 clock_6_b vdd vss tx_serializer_flop

* drivers to the segments
Xbuffer_even even even_1 vdd vss tx_serializer_inv wn=4 wp=4
Xdrive_even even_1 data_even vdd vss tx_serializer_inv wn=16 wp=16
Xbuffer_odd odd odd_1 vdd vss tx_serializer_inv wn=4 wp=4
Xdrive_odd odd_1 data_odd vdd vss tx_serializer_inv wn=16 wp=16
.ends

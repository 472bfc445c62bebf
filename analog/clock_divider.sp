* Divide by two with a phase-setting reset

* Gates
.subckt clock_divider_inv a y vdd vss wn=2 wp=2
Np y a vdd vdd pmos_slvt l=20n nfin={wp}
Nn y a vss vss nmos_slvt l=20n nfin={wn}
.ends

.subckt clock_divider_pass a y on on_b vdd vss wn=2 wp=2
Np y on_b a vdd pmos_slvt l=20n nfin={wp}
Nn y on a vss nmos_slvt l=20n nfin={wn}
.ends

.subckt clock_divider_clocked_inv a y on on_b vdd vss wn=1 wp=1
Np1 x a vdd vdd pmos_slvt l=20n nfin={wp}
Np2 y on_b x vdd pmos_slvt l=20n nfin={wp}
Nn2 y on z vss nmos_slvt l=20n nfin={wn}
Nn1 z a vss vss nmos_slvt l=20n nfin={wn}
.ends

.subckt clock_divider_nand2 a b y vdd vss wn=2 wp=2
Np1 y a vdd vdd pmos_slvt l=20n nfin={wp}
Np2 y b vdd vdd pmos_slvt l=20n nfin={wp}
Nn1 y a x vss nmos_slvt l=20n nfin={wn}
Nn2 x b vss vss nmos_slvt l=20n nfin={wn}
.ends

.subckt clock_divider_nor2 a b y vdd vss wn=2 wp=4
Np1 x a vdd vdd pmos_slvt l=20n nfin={wp}
Np2 y b x vdd pmos_slvt l=20n nfin={wp}
Nn1 y a vss vss nmos_slvt l=20n nfin={wn}
Nn2 y b vss vss nmos_slvt l=20n nfin={wn}
.ends

* Master-slave toggle flop on the rising clock edge. Reset holds the master
* output high and the slave output low, so the first rising edge after reset
* drives out high.
.subckt clock_divider clock clock_b reset out out_b vdd vss
Xreset_b reset reset_b vdd vss clock_divider_inv wn=2 wp=2

* master, open while clock is low
Xmaster_in state master_1 clock_b clock vdd vss clock_divider_pass wn=3 wp=3
Xmaster master_1 reset_b master_2 vdd vss clock_divider_nand2 wn=4 wp=3
Xmaster_hold master_2 master_1 clock clock_b vdd vss clock_divider_clocked_inv wn=1 wp=1

* slave, open while clock is high
Xslave_in master_2 state clock clock_b vdd vss clock_divider_pass wn=4 wp=4
Xslave state reset slave_2 vdd vss clock_divider_nor2 wn=3 wp=6
Xslave_hold slave_2 state clock_b clock vdd vss clock_divider_clocked_inv wn=1 wp=1

* outputs, the pass gate matches the NOR delay
Xout_pass state out_1 vdd vss vdd vss clock_divider_pass wn=3 wp=3
Xout out_1 out vdd vss clock_divider_inv wn=8 wp=8
Xout_b slave_2 out_b vdd vss clock_divider_inv wn=8 wp=8
Xalign_1 out out_b vdd vss clock_divider_inv wn=2 wp=2
Xalign_2 out_b out vdd vss clock_divider_inv wn=2 wp=2
.ends

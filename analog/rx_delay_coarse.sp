* rx_delay_coarse
.subckt rx_delay_coarse_inv a y vdd vss nfin=2
Nn y a vss vss nmos_slvt l=20n nfin=nfin
Np y a vdd vdd pmos_slvt l=20n nfin=nfin
.ends

.subckt rx_delay_coarse clock tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 vdd vss
* input pair
xin0 clock m0 vdd vss rx_delay_coarse_inv nfin=2
xin1 m0 tap0 vdd vss rx_delay_coarse_inv nfin=4
cm0 m0 vss {0.15f*cscale}

* eight coarse steps
* Each pair is a one-fin inverter into a four-fin tap driver. Most of the step
* then comes from the inner node, which carries no wire, so doubling the tap
* wires stretches the step by about a fifth rather than a half while the fast
* corner keeps 12.7 ps a step.
x1a tap0 m1 vdd vss rx_delay_coarse_inv nfin=1
x1b m1 tap1 vdd vss rx_delay_coarse_inv nfin=4
x2a tap1 m2 vdd vss rx_delay_coarse_inv nfin=1
x2b m2 tap2 vdd vss rx_delay_coarse_inv nfin=4
x3a tap2 m3 vdd vss rx_delay_coarse_inv nfin=1
x3b m3 tap3 vdd vss rx_delay_coarse_inv nfin=4
x4a tap3 m4 vdd vss rx_delay_coarse_inv nfin=1
x4b m4 tap4 vdd vss rx_delay_coarse_inv nfin=4
x5a tap4 m5 vdd vss rx_delay_coarse_inv nfin=1
x5b m5 tap5 vdd vss rx_delay_coarse_inv nfin=4
x6a tap5 m6 vdd vss rx_delay_coarse_inv nfin=1
x6b m6 tap6 vdd vss rx_delay_coarse_inv nfin=4
x7a tap6 m7 vdd vss rx_delay_coarse_inv nfin=1
x7b m7 tap7 vdd vss rx_delay_coarse_inv nfin=4
x8a tap7 m8 vdd vss rx_delay_coarse_inv nfin=1
x8b m8 tap8 vdd vss rx_delay_coarse_inv nfin=4
cm1 m1 vss {0.15f*cscale}
cm2 m2 vss {0.15f*cscale}
cm3 m3 vss {0.15f*cscale}
cm4 m4 vss {0.15f*cscale}
cm5 m5 vss {0.15f*cscale}
cm6 m6 vss {0.15f*cscale}
cm7 m7 vss {0.15f*cscale}
cm8 m8 vss {0.15f*cscale}

* The last tap gets a dummy inverter so that it sees the same load as the others.
xdummy tap8 m9 vdd vss rx_delay_coarse_inv nfin=1
cm9 m9 vss {0.15f*cscale}

* tap wires, 10 um to both interpolators
ct0 tap0 vss {2f*wire_x}
ct1 tap1 vss {2f*wire_x}
ct2 tap2 vss {2f*wire_x}
ct3 tap3 vss {2f*wire_x}
ct4 tap4 vss {2f*wire_x}
ct5 tap5 vss {2f*wire_x}
ct6 tap6 vss {2f*wire_x}
ct7 tap7 vss {2f*wire_x}
ct8 tap8 vss {2f*wire_x}
.ends

* rx_clock_restore
.subckt rx_clock_restore_inv a y vdd vss nfin=2 wp={nfin}
Nn y a vss vss nmos_slvt l=20n nfin=nfin
Np y a vdd vdd pmos_slvt l=20n nfin=wp
.ends

.subckt rx_clock_restore_pass a y vdd vss nfin=2
Nn y vdd a vss nmos_slvt l=20n nfin=nfin
Np y vss a vdd pmos_slvt l=20n nfin=nfin
.ends

* The clock arrives on in_p alone. in_n, the termination's quiet replica
* output, is left unused because an n side with no signal follows the p side
* only through its cross-couplers and starts late. The complement is split
* from the first stage instead.
.subckt rx_clock_restore in_p in_n clock clock_b vdd vss

* trip-point reference
* A shorted inverter of the first stage's ratio sits at its trip point. The
* coupling node is held there through rbias, not by feedback around the
* stage, so a common-mode step at the input that drives the stage to a rail
* still settles in rbias*cc (0.5 ns) rather than in Rf*cc.
xtrip trip trip vdd vss rx_clock_restore_inv nfin=2

* AC coupling
* The corner is 1/(2 pi rbias cc), near 320 MHz at tt and at most 450 MHz
* with the passives' spread, so any DC offset of the termination stops here.
ccp in_p gp {30f*cscale}
rbias trip gp {16.5k*rscale}

* first gain stage and the split
* The pass gate on the true side stands for the complement's extra inverter.
xap gp ap vdd vss rx_clock_restore_inv nfin=4
xpass ap ad vdd vss rx_clock_restore_pass nfin=2
xan ap an vdd vss rx_clock_restore_inv nfin=2

* second stage, halves held complementary
xbp ad bp vdd vss rx_clock_restore_inv nfin=4
xbn an bn vdd vss rx_clock_restore_inv nfin=4
xbx1 bp bn vdd vss rx_clock_restore_inv nfin=2
xbx2 bn bp vdd vss rx_clock_restore_inv nfin=2

* restore to full swing
xcp bp cp vdd vss rx_clock_restore_inv nfin=8 wp=10
xcn bn cn vdd vss rx_clock_restore_inv nfin=4
xcx1 cp cn vdd vss rx_clock_restore_inv nfin=2
xcx2 cn cp vdd vss rx_clock_restore_inv nfin=2

* trunk drivers
* clock runs the trunk to all sixteen wire buffers, clock_b only to the word
* clock dividers beside this stage. Each driver is sized for its own load so
* both edges land together. The wider PMOS of xdp and xcp evens the trunk's
* rise and fall, which sets the duty error: 38 fins left 2.7 ps at ss and 42
* fins 1.7 ps at tt, so 40 sits between.
xdp cp clock vdd vss rx_clock_restore_inv nfin=32 wp=40
xdn cn clock_b vdd vss rx_clock_restore_inv nfin=4

* trunk wires
* 16 wires at 20 um pitch with the clock lane in the middle: 160 um each way
ctrunk clock vss {64f*cscale}
* 10 um to the dividers
ctrunk_b clock_b vss {2f*cscale}
.ends

* rx_clock_restore
.subckt rx_clock_restore_inv a y vdd vss nfin=2
Nn y a vss vss nmos_slvt l=20n nfin=nfin
Np y a vdd vdd pmos_slvt l=20n nfin=nfin
.ends

.subckt rx_clock_restore in_p in_n clock clock_b vdd vss
* AC coupling
* The feedback resistor holds each first inverter at its own trip point. Its
* Miller value Rf/(1+A) against Cc puts the coupling corner near 210 MHz at tt
* and 290 MHz at ff, so any DC offset of the termination stops at the capacitors.
ccp in_p gp {60f*cscale}
ccn in_n gn {60f*cscale}
rfp gp ap {200k*rscale}
rfn gn an {200k*rscale}

* self-biased gain stage
xap gp ap vdd vss rx_clock_restore_inv nfin=4
xan gn an vdd vss rx_clock_restore_inv nfin=4
cap ap vss {0.15f*cscale}
can an vss {0.15f*cscale}

* second gain stage, same ratio so its trip point matches the first
xbp ap bp vdd vss rx_clock_restore_inv nfin=4
xbn an bn vdd vss rx_clock_restore_inv nfin=4
xbx1 bp bn vdd vss rx_clock_restore_inv nfin=1
xbx2 bn bp vdd vss rx_clock_restore_inv nfin=1
cbp bp vss {0.15f*cscale}
cbn bn vss {0.15f*cscale}

* restore to full swing, halves held complementary
xcp bp cp vdd vss rx_clock_restore_inv nfin=4
xcn bn cn vdd vss rx_clock_restore_inv nfin=4
xcx1 cp cn vdd vss rx_clock_restore_inv nfin=2
xcx2 cn cp vdd vss rx_clock_restore_inv nfin=2
ccp2 cp vss {0.15f*cscale}
ccn2 cn vss {0.15f*cscale}

* trunk drivers for sixteen wire buffers
xdp cp clock vdd vss rx_clock_restore_inv nfin=8
xdn cn clock_b vdd vss rx_clock_restore_inv nfin=8
.ends

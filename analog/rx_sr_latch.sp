* rx_sr_latch
.subckt rx_sr_latch_nor2 a b y vdd vss
Nna y a vss vss nmos_lvt l=20n nfin=1
Nnb y b vss vss nmos_lvt l=20n nfin=1
Npb mid b vdd vdd pmos_lvt l=20n nfin=2
Npa y a mid vdd pmos_lvt l=20n nfin=2
.ends

.subckt rx_sr_latch set reset q q_b vdd vss
* Set and reset are active high, fed from the slicer's out_p and out_n, which are low
* in precharge, so the latch holds while the slicer precharges and q is high when in_p
* was above in_n.
xset set q q_b vdd vss rx_sr_latch_nor2
xreset reset q_b q vdd vss rx_sr_latch_nor2
.ends

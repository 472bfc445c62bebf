* rx_slicer
.subckt rx_slicer_inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1
Np y a vdd vdd pmos_lvt l=20n nfin=1
.ends

.subckt rx_slicer_buffer a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=2
.ends

.subckt rx_slicer_driver a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4
Np y a vdd vdd pmos_lvt l=20n nfin=4
.ends

* R-2R ladder, 100 kohm behind node5
.subckt rx_slicer_ladder b5 b4 b3 b2 b1 b0 out vdd vss leg=200k
rleg5 b5 node5 {leg*rscale}
rleg4 b4 node4 {leg*rscale}
rleg3 b3 node3 {leg*rscale}
rleg2 b2 node2 {leg*rscale}
rleg1 b1 node1 {leg*rscale}
rleg0 b0 node0 {leg*rscale}
rseries4 node5 node4 {100k*rscale}
rseries3 node4 node3 {100k*rscale}
rseries2 node3 node2 {100k*rscale}
rseries1 node2 node1 {100k*rscale}
rseries0 node1 node0 {100k*rscale}
rend node0 vss {200k*rscale}
* 96 kohm more leaves the balance resistors within 200 kohm
rout node5 out {96k*rscale}
.ends

.subckt rx_slicer_pass a y on on_b vdd vss
Nn a on y vss nmos_rvt l=20n nfin=1
Np a on_b y vdd pmos_rvt l=20n nfin=1
.ends

.subckt rx_slicer in_p in_n clock trim6 trim5 trim4 trim3 trim2 trim1 trim0 out_p out_n vdd vss
* tail, on while clock is high
* 20 fins resolve 0.1 mV in 25 ps at ss, for a clock load of 1.2 to 1.6 fF
Ntail tail clock vss vss nmos_slvt l=20n nfin=20

* input pair, 16 fins a side for 9.5 mV sigma
Nin_p drain_n in_p tail vss nmos_slvt l=20n nfin=16
Nin_n drain_p in_n tail vss nmos_slvt l=20n nfin=16

* trim pair
* 12 fins give +-104 mV at the inputs for gates 229 mV apart, centred 60 mV below them (tt)
Ntrim_p drain_n gate_p tail vss nmos_slvt l=20n nfin=12
Ntrim_n drain_p gate_n tail vss nmos_slvt l=20n nfin=12

* regenerative latch, sized for resolution against the buffer load
Nlatch_n regen_n regen_p drain_n vss nmos_slvt l=20n nfin=8
Nlatch_p regen_p regen_n drain_p vss nmos_slvt l=20n nfin=8
Nload_n regen_n regen_p vdd vdd pmos_slvt l=20n nfin=4
Nload_p regen_p regen_n vdd vdd pmos_slvt l=20n nfin=4

* precharge, while clock is low, complete within 20 ps at ss
Npre_regen_n regen_n clock vdd vdd pmos_slvt l=20n nfin=4
Npre_regen_p regen_p clock vdd vdd pmos_slvt l=20n nfin=4
Npre_drain_n drain_n clock vdd vdd pmos_slvt l=20n nfin=2
Npre_drain_p drain_p clock vdd vdd pmos_slvt l=20n nfin=2

* output buffers
* The regenerating nodes see only these equal inverters, because a latch gate's input
* capacitance follows the latch's state and gave the slicer a memory of its last decision.
* The outputs are therefore low in precharge and the winning side rises.
xbuffer_p regen_n out_p vdd vss rx_slicer_buffer
xbuffer_n regen_p out_n vdd vss rx_slicer_buffer
cout_p out_p vss {0.15f*cscale}
cout_n out_n vss {0.15f*cscale}

* trim DAC
* A code moves the two trim gates apart symmetrically, so the curvature of the trim pair
* cancels. A positive code (trim6 low) lowers the gate on the in_p side and raises
* the other, so the threshold on in_p - in_n rises with a positive code.
xfall5 trim5 fall5 vdd vss rx_slicer_driver
xfall4 trim4 fall4 vdd vss rx_slicer_driver
xfall3 trim3 fall3 vdd vss rx_slicer_driver
xfall2 trim2 fall2 vdd vss rx_slicer_driver
xfall1 trim1 fall1 vdd vss rx_slicer_driver
xfall0 trim0 fall0 vdd vss rx_slicer_driver
xsign_b trim6 sign_b vdd vss rx_slicer_inv

* trim levels
* Each level takes 0.166 of its ladder, 0.163 of a rail and 0.671 of the input common mode,
* so a code moves it by 1.81 mV at tt and both levels meet at code 0. Mismatch moves the
* CTLE's output common mode by as much as 100 mV, and with levels fixed to the supply the
* step followed it, down to half at 0.62 V.
* The rise ladder hangs straight on the trim register. The fall ladder's legs are
* 1.5 kohm short for the 4-fin drivers, so codes 31 and 32 differ by a whole step.
xfall_ladder fall5 fall4 fall3 fall2 fall1 fall0 fall vdd vss rx_slicer_ladder leg=198.5k
rfall_balance fall vss {199.1k*rscale}
rfall_p in_p fall {96.95k*rscale}
rfall_n in_n fall {96.95k*rscale}
xrise_ladder trim5 trim4 trim3 trim2 trim1 trim0 rise vdd vss rx_slicer_ladder leg=200k
rrise_balance vdd rise {199.1k*rscale}
rrise_p in_p rise {96.95k*rscale}
rrise_n in_n rise {96.95k*rscale}

* sign steering
xfall_p fall gate_p sign_b trim6 vdd vss rx_slicer_pass
xrise_p rise gate_p trim6 sign_b vdd vss rx_slicer_pass
xfall_n fall gate_n trim6 sign_b vdd vss rx_slicer_pass
xrise_n rise gate_n sign_b trim6 vdd vss rx_slicer_pass

* gate capacitors, about 19 fF each
* They hold the gates against the trim pair's own kickback in each decision. With 2 fF the
* same levels moved the threshold a quarter further, and with none a quarter as far.
Ncap_p vss gate_p vss vss nmos_slvt l=20n nfin=300
Ncap_n vss gate_n vss vss nmos_slvt l=20n nfin=300
.ends

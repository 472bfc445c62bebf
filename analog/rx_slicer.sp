* rx_slicer
.subckt rx_slicer_inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=1
Np y a vdd vdd pmos_lvt l=20n nfin=1
.ends

.subckt rx_slicer_buffer a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=2
Np y a vdd vdd pmos_lvt l=20n nfin=2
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
* 12 fins give the +-75 mV range with the trim gates within 100 mV of the input level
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
xmag5_b trim5 mag5_b vdd vss rx_slicer_inv
xmag4_b trim4 mag4_b vdd vss rx_slicer_inv
xmag3_b trim3 mag3_b vdd vss rx_slicer_inv
xmag2_b trim2 mag2_b vdd vss rx_slicer_inv
xmag1_b trim1 mag1_b vdd vss rx_slicer_inv
xmag0_b trim0 mag0_b vdd vss rx_slicer_inv
xsign_b trim6 sign_b vdd vss rx_slicer_inv

* input common mode
* The trim levels follow the input common mode through common, so the trim pair's share
* of the tail current, and so the step, moves less with the CTLE's output level.
* 100 kohm a side loads the CTLE's 680 ohm outputs by under 1 %.
raverage_p in_p common {100k*rscale}
raverage_n in_n common {100k*rscale}
ccommon common vss {20f*cscale}

* falling level, binary-weighted resistors
* Every resistor ends on a rail or on common whatever the code, so the step is set by
* resistor ratios and vdd alone. The balance resistor makes both levels meet at code 0.
rfall5 mag5_b fall {3.2e6*rscale}
rfall4 mag4_b fall {6.4e6*rscale}
rfall3 mag3_b fall {12.8e6*rscale}
rfall2 mag2_b fall {25.6e6*rscale}
rfall1 mag1_b fall {51.2e6*rscale}
rfall0 mag0_b fall {102.4e6*rscale}
rfall_balance fall vss {1.626e6*rscale}
rfall_common common fall {394k*rscale}
cfall fall vss {10f*cscale}

* rising level, straight from the trim register, whose drivers see megohms
rrise5 trim5 rise {3.2e6*rscale}
rrise4 trim4 rise {6.4e6*rscale}
rrise3 trim3 rise {12.8e6*rscale}
rrise2 trim2 rise {25.6e6*rscale}
rrise1 trim1 rise {51.2e6*rscale}
rrise0 trim0 rise {102.4e6*rscale}
rrise_balance vdd rise {1.626e6*rscale}
rrise_common common rise {394k*rscale}
crise rise vss {10f*cscale}

* sign steering
xfall_p fall gate_p sign_b trim6 vdd vss rx_slicer_pass
xrise_p rise gate_p trim6 sign_b vdd vss rx_slicer_pass
xfall_n fall gate_n trim6 sign_b vdd vss rx_slicer_pass
xrise_n rise gate_n sign_b trim6 vdd vss rx_slicer_pass
cgate_p gate_p vss {20f*cscale}
cgate_n gate_n vss {20f*cscale}
.ends

* rx_termination
.subckt rx_termination pad bias_cg out out_ref vdd vss

* signal leg
* 20 fins at about 25 uA a fin keep I0/gm above 200 mV at every corner. The leg's own input
* resistance is near 470 ohm, so Rt of 55.8 ohm makes 50 ohm, and Rload gives unity gain at tt.
Nmain out bias_cg pad vss nmos_slvt l=20n nfin=20
Rt pad vss {55.8*rscale}
Rload out vdd {455*rscale}

* replica leg
* Half the signal leg. Its source sees 2 (R_t || (50 + R_line)) with the long channel's
* 3.2 ohm, as the pad does at DC, so the bias current that flows into the line gives no offset.
Nreplica out_ref bias_cg replica_source vss nmos_slvt l=20n nfin=10
Rreplica replica_source vss {54.5*rscale}
Rload_replica out_ref vdd {910*rscale}

* gate decoupling
* The pad couples into bias_cg through the signal leg's gate-source capacitance. The ripple
* is largest at ff, where the caps are smallest and the bias restores fastest, and 500 fF
* keeps it under 1 mV there for PRBS7 at +-112 mV.
cbias bias_cg vss {500f*cscale}

* pad load
cpad pad vss {2f*cscale}
.ends

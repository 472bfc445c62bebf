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

* decoupling and net loads
cbias bias_cg vss {100f*cscale}
cpad pad vss {2f*cscale}
cout out vss {0.15f*cscale}
cout_ref out_ref vss {0.15f*cscale}
creplica replica_source vss {0.15f*cscale}
.ends

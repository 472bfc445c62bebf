* Signal pad with its ESD clamps
.subckt pad_esd pad core vdd vss

* pad metal and bump
cpad pad vss {80f*cscale}

* clamp junctions to both rails
cclamp_vss pad vss {30f*cscale}
cclamp_vdd pad vdd {30f*cscale}

* gate-off clamps to both rails
* RVT keeps the NMOS clamp quiet when a ground-referenced line goes below
* ground.
Nclamp_vss pad vss vss vss nmos_rvt l=20n nfin=192
Nclamp_vdd pad vdd vdd vdd pmos_rvt l=20n nfin=192

* pad to core strap
rstrap pad core {2*rscale}
ccore core vss {5f*cscale}
.ends

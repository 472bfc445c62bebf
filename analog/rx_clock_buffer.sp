* rx_clock_buffer
.subckt rx_clock_buffer in out vdd vss
* input stage, small so sixteen wires load the trunk lightly
Nn1 mid in vss vss nmos_slvt l=20n nfin=2
Np1 mid in vdd vdd pmos_slvt l=20n nfin=2
cmid mid vss {0.15f*cscale}

* 40 um run to the delay line
Nn2 out mid vss vss nmos_slvt l=20n nfin=6
Np2 out mid vdd vdd pmos_slvt l=20n nfin=6
cwire out vss {8f*cscale}
.ends

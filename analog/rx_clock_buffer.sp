* rx_clock_buffer
* units folds several wires' buffers into one instance, exactly, because m on
* the devices is exact for these models where m on an instance is not.
.subckt rx_clock_buffer in out vdd vss units=1
* input stage, small so sixteen wires load the trunk lightly
Nn1 mid in vss vss nmos_slvt l=20n nfin=2 m={units}
Np1 mid in vdd vdd pmos_slvt l=20n nfin=2 m={units}

* 40 um run to the delay line
Nn2 out mid vss vss nmos_slvt l=20n nfin=6 m={units}
Np2 out mid vdd vdd pmos_slvt l=20n nfin=6 m={units}
cwire out vss {8f*units*cscale}

* The deck's local shunt lands on each node once, so folded units add the rest.
cmid_units mid vss {(units-1)*0.15f}
cout_units out vss {(units-1)*0.15f}
.ends

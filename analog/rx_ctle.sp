* rx_ctle
.subckt rx_ctle in_p in_n bias_tail boost3 boost2 boost1 boost0 out_p out_n vdd vss

* input pair and loads
* 96 fins run near 2.6 uA a fin, in moderate inversion, for gm*Rload near 2 with 0.2 V across the loads
Ninput_p out_n in_p source_p vss nmos_slvt l=20n nfin=96
Ninput_n out_p in_n source_n vss nmos_slvt l=20n nfin=96
Rload_p out_p vdd {680*rscale}
Rload_n out_n vdd {680*rscale}

* split tail, 12.5 times the bias diode
Ntail_p source_p bias_tail vss vss nmos_slvt l=20n nfin=50
Ntail_n source_n bias_tail vss vss nmos_slvt l=20n nfin=50

* degeneration
* 130 fF keeps 6 dB at code 15 with the lowest resistors at ss (R at -15 %)
Cdegen source_p source_n {130f*cscale}
Rsegment3 source_p chain0 {560*rscale}
Rsegment0 chain0 chain1 {70*rscale}
Rsegment1 chain1 chain2 {140*rscale}
Rsegment2 chain2 source_n {280*rscale}

* segment shorts, closed while their boost bit is low
* At 30 to 45 ohm each, the four closed shorts leave about 150 ohm at code 0, which is
* the least boost, and keep every step of the code monotonic.
Nshort3 source_p short3 chain0 vss nmos_slvt l=20n nfin=200
Nshort0 chain0 short0 chain1 vss nmos_slvt l=20n nfin=200
Nshort1 chain1 short1 chain2 vss nmos_slvt l=20n nfin=200
Nshort2 chain2 short2 source_n vss nmos_slvt l=20n nfin=200
xinvert3 boost3 short3 vdd vss rx_ctle_inv
xinvert2 boost2 short2 vdd vss rx_ctle_inv
xinvert1 boost1 short1 vdd vss rx_ctle_inv
xinvert0 boost0 short0 vdd vss rx_ctle_inv

* tail gate decoupling
* The source nodes swing by about 100 mV in common mode with the data and couple into bias_tail
* through the tails' drain-gate capacitance. As on bias_cg, the ripple is largest at ff, and
* 250 fF keeps it under 1 mV there.
ctail bias_tail vss {250f*cscale}

* wire loads, 20 um each
cwire_p out_p vss {4f*wire_x}
cwire_n out_n vss {4f*wire_x}
.ends

.subckt rx_ctle_inv in out vdd vss
Nup out in vdd vdd pmos_lvt l=20n nfin=2
Ndown out in vss vss nmos_lvt l=20n nfin=2
.ends

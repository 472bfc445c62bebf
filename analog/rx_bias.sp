* rx_bias
.subckt rx_bias bias_cg bias_tail vdd vss

* reference core
* The current is Vgs(Ncore)/Rcore, about 9 uA at tt and 7.5 uA at ss.
Ncore core_b core_a vss vss nmos_slvt l=20n nfin=4
Rcore core_a vss {25k*rscale}
Nfollower core_c core_b core_a vss nmos_slvt l=20n nfin=4
Nmirror_diode core_c core_c vdd vdd pmos_slvt l=20n nfin=4
Nmirror_core core_b core_c vdd vdd pmos_slvt l=20n nfin=4
Ccore core_c vdd {50f*cscale}

* start-up
* Rsense sinks a third of the sense mirror's current, so sense sits near vdd once the core runs
* and the RVT start-up device leaks under 4 nA. With the core off, sense is low and Nstart lifts core_b.
Nsense sense core_c vdd vdd pmos_slvt l=20n nfin=2
Rsense sense vss {200k*rscale}
Nstart core_b sense vdd vdd pmos_rvt l=20n nfin=1

* common-gate bias
* Ncg is a 1/5 copy of the termination's 20-fin leg at the same current density, and Rcg is
* 5 (R_t || (50 + R_line)), so bias_cg carries the pad's DC rise from the bias current.
* Both lines run at twice the current that matching needs, because the lower 1/gm settles
* their decoupling twice as fast after power-up.
Nmirror_cg bias_cg core_c vdd vdd pmos_slvt l=20n nfin=44
Ncg bias_cg bias_cg cg_source vss nmos_slvt l=20n nfin=4
Rcg cg_source vss {136*rscale}

* CTLE tail bias
* 40 uA in 8 fins, the current density of the CTLE's 50-fin tails
Nmirror_tail bias_tail core_c vdd vdd pmos_slvt l=20n nfin=16
Ntail bias_tail bias_tail vss vss nmos_slvt l=20n nfin=8

* output decoupling
* Most of each line's decoupling sits in the lanes, where the data couples in, so it grows with
* the number of lanes. These caps only hold the lines near the mirrors.
Cbias_cg bias_cg vss {100f*cscale}
Cbias_tail bias_tail vss {50f*cscale}
.ends

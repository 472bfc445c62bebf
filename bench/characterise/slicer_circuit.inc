* slicer under test as the CTLE drives it, with the odd slicer on its inputs and the SR latch on its outputs

.include bench.inc
.include levels.inc
.subckt bench_clock_inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4
Np y a vdd vdd pmos_lvt l=20n nfin=4
.ends

* bench clock through 50 ohm and two inverters, starting high
vdd vdd 0 {vdd}
vclock clock_source 0 pulse({vdd} 0 5p 15p 15p {clock_high} {clock_period})
rclock clock_source clock_in 50
xclock_b clock_in clock_b vdd 0 bench_clock_inv
xclock clock_b clock vdd 0 bench_clock_inv

* CTLE load and drains, wire to the slicers
rctle_p source_p ctle_p {680*rscale}
rctle_n source_n ctle_n {680*rscale}
cctle_p ctle_p 0 {4f*wire_x + 5f*cscale}
cctle_n ctle_n 0 {4f*wire_x + 5f*cscale}
xodd ctle_p ctle_n clock_b 0 0 0 0 0 0 0 odd_p odd_n vdd 0 rx_slicer

vtrim6 trim6 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xslicer ctle_p ctle_n clock trim6 trim5 trim4 trim3 trim2 trim1 trim0 out_p out_n vdd 0 rx_slicer
xlatch out_p out_n q q_b vdd 0 rx_sr_latch

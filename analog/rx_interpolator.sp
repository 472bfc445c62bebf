* rx_interpolator
.subckt rx_interpolator_inv a y vdd vss
Nn y a vss vss nmos_rvt l=20n nfin=1
Np y a vdd vdd pmos_rvt l=20n nfin=1
.ends

.subckt rx_interpolator_nand2 a b y vdd vss
Nn1 y a s vss nmos_rvt l=20n nfin=1
Nn2 s b vss vss nmos_rvt l=20n nfin=1
Np1 y a vdd vdd pmos_rvt l=20n nfin=1
Np2 y b vdd vdd pmos_rvt l=20n nfin=1
.ends

.subckt rx_interpolator_nor2 a b y vdd vss
Nn1 y a vss vss nmos_rvt l=20n nfin=1
Nn2 y b vss vss nmos_rvt l=20n nfin=1
Np1 y a s vdd pmos_rvt l=20n nfin=1
Np2 s b vdd vdd pmos_rvt l=20n nfin=1
.ends

* y = !(a & b | c & d)
.subckt rx_interpolator_aoi22 a b c d y vdd vss
Nn1 y a s1 vss nmos_rvt l=20n nfin=1
Nn2 s1 b vss vss nmos_rvt l=20n nfin=1
Nn3 y c s2 vss nmos_rvt l=20n nfin=1
Nn4 s2 d vss vss nmos_rvt l=20n nfin=1
Np1 y a t vdd pmos_rvt l=20n nfin=1
Np2 y b t vdd pmos_rvt l=20n nfin=1
Np3 t c vdd vdd pmos_rvt l=20n nfin=1
Np4 t d vdd vdd pmos_rvt l=20n nfin=1
.ends

* Input devices sit at the rails and the enable devices at the output, so a
* disabled branch keeps its switching input away from the shared node.
.subckt rx_interpolator_tristate a en en_b y vdd vss nfin=1
Np1 x a vdd vdd pmos_slvt l=20n nfin=nfin
Np2 y en_b x vdd pmos_slvt l=20n nfin=nfin
Nn2 y en z vss nmos_slvt l=20n nfin=nfin
Nn1 z a vss vss nmos_slvt l=20n nfin=nfin
.ends

.subckt rx_interpolator_driver a y vdd vss nfin=2
Nn y a vss vss nmos_slvt l=20n nfin=nfin
Np y a vdd vdd pmos_slvt l=20n nfin=nfin
.ends

.subckt rx_interpolator tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0
+ code6 code5 code4 code3 code2 code1 code0 clock clock_b vdd vss
* code complements
xi6 code6 code6_b vdd vss rx_interpolator_inv
xi5 code5 code5_b vdd vss rx_interpolator_inv
xi4 code4 code4_b vdd vss rx_interpolator_inv
xi3 code3 code3_b vdd vss rx_interpolator_inv
xi2 code2 code2_b vdd vss rx_interpolator_inv
xi1 code1 code1_b vdd vss rx_interpolator_inv
xi0 code0 code0_b vdd vss rx_interpolator_inv

* odd tap select, tap 2j+1 for coarse steps 2j and 2j+1
xo1 code6 code5 odd1 vdd vss rx_interpolator_nor2
xo3 code6 code5_b odd3 vdd vss rx_interpolator_nor2
xo5 code6_b code5 odd5 vdd vss rx_interpolator_nor2
xo7 code6_b code5_b odd7 vdd vss rx_interpolator_nor2
xo1b odd1 odd1_b vdd vss rx_interpolator_inv
xo3b odd3 odd3_b vdd vss rx_interpolator_inv
xo5b odd5 odd5_b vdd vss rx_interpolator_inv
xo7b odd7 odd7_b vdd vss rx_interpolator_inv

* even tap select, the neighbour of the odd tap on the side the coarse LSB points to
xe0 odd1 code4_b even0_b vdd vss rx_interpolator_nand2
xe2 odd1 code4 odd3 code4_b even2_b vdd vss rx_interpolator_aoi22
xe4 odd3 code4 odd5 code4_b even4_b vdd vss rx_interpolator_aoi22
xe6 odd5 code4 odd7 code4_b even6_b vdd vss rx_interpolator_aoi22
xe8 odd7 code4 even8_b vdd vss rx_interpolator_nand2
xe0b even0_b even0 vdd vss rx_interpolator_inv
xe2b even2_b even2 vdd vss rx_interpolator_inv
xe4b even4_b even4 vdd vss rx_interpolator_inv
xe6b even6_b even6 vdd vss rx_interpolator_inv
xe8b even8_b even8 vdd vss rx_interpolator_inv

* fine code, folded on odd coarse steps
* The odd-tap weight is fine on even steps and 16 - fine on odd ones, which is
* (fine xor 15) plus the LSB cell, so a coarse step leaves the folded code alone.
xf3 code3 code4 code3_b code4_b fold3 vdd vss rx_interpolator_aoi22
xf2 code2 code4 code2_b code4_b fold2 vdd vss rx_interpolator_aoi22
xf1 code1 code4 code1_b code4_b fold1 vdd vss rx_interpolator_aoi22
xf0 code0 code4 code0_b code4_b fold0 vdd vss rx_interpolator_aoi22
xf3b fold3 fold3_b vdd vss rx_interpolator_inv
xf2b fold2 fold2_b vdd vss rx_interpolator_inv
xf1b fold1 fold1_b vdd vss rx_interpolator_inv
xf0b fold0 fold0_b vdd vss rx_interpolator_inv

* tap multiplexers
* One-fin branches into sixteen fins of mixing cells give the mixer inputs
* edges slower than the widest tap spacing (ss, doubled wires), which keeps
* the fine steps even.
xm0 tap0 even0 even0_b even_mux vdd vss rx_interpolator_tristate nfin=1
xm2 tap2 even2 even2_b even_mux vdd vss rx_interpolator_tristate nfin=1
xm4 tap4 even4 even4_b even_mux vdd vss rx_interpolator_tristate nfin=1
xm6 tap6 even6 even6_b even_mux vdd vss rx_interpolator_tristate nfin=1
xm8 tap8 even8 even8_b even_mux vdd vss rx_interpolator_tristate nfin=1
xm1 tap1 odd1 odd1_b odd_mux vdd vss rx_interpolator_tristate nfin=1
xm3 tap3 odd3 odd3_b odd_mux vdd vss rx_interpolator_tristate nfin=1
xm5 tap5 odd5 odd5_b odd_mux vdd vss rx_interpolator_tristate nfin=1
xm7 tap7 odd7 odd7_b odd_mux vdd vss rx_interpolator_tristate nfin=1
* disabled branch, so both nodes carry five branches
xmd vss vss vdd odd_mux vdd vss rx_interpolator_tristate nfin=1
cevenmux even_mux vss {0.15f*cscale}
coddmux odd_mux vss {0.15f*cscale}

* mixing cells, 16 units of one fin split 8, 4, 2, 1 and 1
* Each group drives the mix node from the odd tap when its bit is high and from
* the even tap otherwise, so 0 to 16 units take the odd tap.
xw3e even_mux fold3_b fold3 mix vdd vss rx_interpolator_tristate nfin=8
xw3o odd_mux fold3 fold3_b mix vdd vss rx_interpolator_tristate nfin=8
xw2e even_mux fold2_b fold2 mix vdd vss rx_interpolator_tristate nfin=4
xw2o odd_mux fold2 fold2_b mix vdd vss rx_interpolator_tristate nfin=4
xw1e even_mux fold1_b fold1 mix vdd vss rx_interpolator_tristate nfin=2
xw1o odd_mux fold1 fold1_b mix vdd vss rx_interpolator_tristate nfin=2
xw0e even_mux fold0_b fold0 mix vdd vss rx_interpolator_tristate nfin=1
xw0o odd_mux fold0 fold0_b mix vdd vss rx_interpolator_tristate nfin=1
xwle even_mux code4_b code4 mix vdd vss rx_interpolator_tristate nfin=1
xwlo odd_mux code4 code4_b mix vdd vss rx_interpolator_tristate nfin=1
* Extra mix capacitance slows the summing node for the same reason.
cmix mix vss {3f*cscale}

* slicer clock drivers, the pass gate stands in for one inverter delay
xd1 mix drive_b vdd vss rx_interpolator_driver nfin=2
xd2 drive_b clock vdd vss rx_interpolator_driver nfin=4
Npass mix vdd pass vss nmos_slvt l=20n nfin=2
Nppass mix vss pass vdd pmos_slvt l=20n nfin=2
xd3 pass clock_b vdd vss rx_interpolator_driver nfin=4
cdrive drive_b vss {0.15f*cscale}
cpass pass vss {0.15f*cscale}
.ends

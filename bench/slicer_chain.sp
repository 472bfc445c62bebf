* Receive chain of the slicer decks: bias, pad, termination, CTLE at boost 9, even and odd slicers

.subckt bench_clock_inv a y vdd vss
Nn y a vss vss nmos_lvt l=20n nfin=4
Np y a vdd vdd pmos_lvt l=20n nfin=4
.ends

* The source carries the long channel's DC resistance, the environment the replica leg is built for.
vdd vdd 0 {vdd}
xbias bias_cg bias_tail vdd 0 rx_bias
vsource source 0 0
rsource source line {50 + 3.2}
xpad line pad vdd 0 pad_esd
xterm pad bias_cg term ref vdd 0 rx_termination
xctle term ref bias_tail vdd 0 0 vdd out_p out_n vdd 0 rx_ctle

* 6 GHz slicer clocks through 50 ohm and two inverters
* The clock starts high, so that the even slicer's first decision follows a whole
* precharge and one decision of the odd slicer, as in steady operation.
vclock clock_source 0 pulse({vdd} 0 0 15p 15p 68.33p 166.667e-12)
rclock clock_source clock_in 50
xclock_b clock_in clock_b vdd 0 bench_clock_inv
xclock clock_b clock vdd 0 bench_clock_inv

* even slicer under test, odd slicer as the CTLE's other load
vtrim6 trim6 0 0
vtrim5 trim5 0 0
vtrim4 trim4 0 0
vtrim3 trim3 0 0
vtrim2 trim2 0 0
vtrim1 trim1 0 0
vtrim0 trim0 0 0
xeven out_p out_n clock trim6 trim5 trim4 trim3 trim2 trim1 trim0 even_p even_n vdd 0 rx_slicer
xodd out_p out_n clock_b 0 0 0 0 0 0 0 odd_p odd_n vdd 0 rx_slicer

* Newton from the initial guess used up its 100 iterations at every operating point of
* these decks, so we go straight to gmin stepping. Its cost swings with the factor (about
* 260 iterations at ss with the default of 10, up to 1400 at ff with 4), and with 7 the
* whole bench took fewer iterations than with 4 at every corner.
.option noopiter gminfactor=7

* step_collapse: the transmitter's divider pair at a 5 ps largest step

* This deck is expected to stop with "timestep too small". At a 5 ps largest
* step one Newton solve at a divider edge runs off the rails, its devices
* return NaN derivatives and every smaller retry fails too. A 2 to 3 ps
* largest step with 0.15 fF on every node runs through.

.option klu method=gear

* divider pair with its own clocks through 50 ohm
.subckt step_pair reset vdd delay=20p
vclock clock_source 0 pulse(0 {vdd} {delay} 15p 15p 68.333p 166.667p)
rclock clock_source clock 50
vclock_b clock_b_source 0 pulse({vdd} 0 {delay} 15p 15p 68.333p 166.667p)
rclock_b clock_b_source clock_b 50
Xdivide_3 clock clock_b reset clock_3 clock_3_b vdd 0 clock_divider
Xdivide_1p5 clock_3 clock_3_b reset clock_1p5 clock_1p5_b vdd 0 clock_divider
.ends

* supply
vdd vdd 0 {vdd}

* reset released on a falling clock edge, as in the transmitter bench
vreset reset_source 0 pwl(0 {vdd} 770p {vdd} 785p 0)
rreset reset_source reset 50

* four pairs, clocks 1.25 ps apart
* One pair alone stops or runs through depending on 0.15 fF on one node, so
* four phases give the step control more edges to land on badly.
Xpair_0 reset vdd step_pair delay=20p
Xpair_1 reset vdd step_pair delay=21.25p
Xpair_2 reset vdd step_pair delay=22.5p
Xpair_3 reset vdd step_pair delay=23.75p

.tran 1p 10n 0 5p

.control
set num_threads=1
run

* time reached, also after an abort
let stop_ns = time[length(time) - 1] * 1e9
let completed = stop_ns gt 9.999
print stop_ns
print completed
.endc

.end

lane measurement fixture, PWL words, slicer input and two supplies
* Run where scrim_stimulus wrote words.inc, slicer_p.inc and slicer_n.inc.
.include words.inc
.include slicer_p.inc
.include slicer_n.inc

* Word clocks rise mid-word and fall 67 ps into the next word
vclock clock 0 pulse(0 0.7 526.67p 15p 15p 385p 666.667p)
vclock_late clock_late 0 pulse(0 0.7 626.67p 15p 15p 285p 666.667p)

* Supplies: 7 mW on the data lane and 14 mW on the clock lane
vdd_data supply_data 0 dc 0.7
rdata supply_data 0 70
vdd_clock supply_clock 0 dc 0.7
rclock supply_clock 0 35

.control
set num_threads=1
tran 2p 27n
write lane_fixture.raw v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(clock) v(clock_late) v(slicer_p) v(slicer_n) i(vdd_data) i(vdd_clock)
.endc
.end

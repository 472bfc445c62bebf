* characterisation: slicer sensitivity, twenty decisions about the threshold at trim 0

.include slicer_circuit.inc

* After a decision on 20 mV the other way, the input alternates about the threshold,
* 30 % smaller each decision from 10 mV. It moves input_move after each sampling edge.
.param level0={slicer_offset - 0.02}
.param level1={slicer_offset + 0.01}
.param level2={slicer_offset - 0.01*0.7}
.param level3={slicer_offset + 0.01*0.7^2}
.param level4={slicer_offset - 0.01*0.7^3}
.param level5={slicer_offset + 0.01*0.7^4}
.param level6={slicer_offset - 0.01*0.7^5}
.param level7={slicer_offset + 0.01*0.7^6}
.param level8={slicer_offset - 0.01*0.7^7}
.param level9={slicer_offset + 0.01*0.7^8}
.param level10={slicer_offset - 0.01*0.7^9}
.param level11={slicer_offset + 0.01*0.7^10}
.param level12={slicer_offset - 0.01*0.7^11}
.param level13={slicer_offset + 0.01*0.7^12}
.param level14={slicer_offset - 0.01*0.7^13}
.param level15={slicer_offset + 0.01*0.7^14}
.param level16={slicer_offset - 0.01*0.7^15}
.param level17={slicer_offset + 0.01*0.7^16}
.param level18={slicer_offset - 0.01*0.7^17}
.param level19={slicer_offset + 0.01*0.7^18}
.param level20={slicer_offset - 0.01*0.7^19}
vsource_p source_p 0 pwl(0 {common + level0/2}
+ {input_move} {common + level0/2} {input_move + 10p} {common + level1/2}
+ {input_move + period} {common + level1/2} {input_move + period + 10p} {common + level2/2}
+ {input_move + 2*period} {common + level2/2} {input_move + 2*period + 10p} {common + level3/2}
+ {input_move + 3*period} {common + level3/2} {input_move + 3*period + 10p} {common + level4/2}
+ {input_move + 4*period} {common + level4/2} {input_move + 4*period + 10p} {common + level5/2}
+ {input_move + 5*period} {common + level5/2} {input_move + 5*period + 10p} {common + level6/2}
+ {input_move + 6*period} {common + level6/2} {input_move + 6*period + 10p} {common + level7/2}
+ {input_move + 7*period} {common + level7/2} {input_move + 7*period + 10p} {common + level8/2}
+ {input_move + 8*period} {common + level8/2} {input_move + 8*period + 10p} {common + level9/2}
+ {input_move + 9*period} {common + level9/2} {input_move + 9*period + 10p} {common + level10/2}
+ {input_move + 10*period} {common + level10/2} {input_move + 10*period + 10p} {common + level11/2}
+ {input_move + 11*period} {common + level11/2} {input_move + 11*period + 10p} {common + level12/2}
+ {input_move + 12*period} {common + level12/2} {input_move + 12*period + 10p} {common + level13/2}
+ {input_move + 13*period} {common + level13/2} {input_move + 13*period + 10p} {common + level14/2}
+ {input_move + 14*period} {common + level14/2} {input_move + 14*period + 10p} {common + level15/2}
+ {input_move + 15*period} {common + level15/2} {input_move + 15*period + 10p} {common + level16/2}
+ {input_move + 16*period} {common + level16/2} {input_move + 16*period + 10p} {common + level17/2}
+ {input_move + 17*period} {common + level17/2} {input_move + 17*period + 10p} {common + level18/2}
+ {input_move + 18*period} {common + level18/2} {input_move + 18*period + 10p} {common + level19/2}
+ {input_move + 19*period} {common + level19/2} {input_move + 19*period + 10p} {common + level20/2})
vsource_n source_n 0 pwl(0 {common - level0/2}
+ {input_move} {common - level0/2} {input_move + 10p} {common - level1/2}
+ {input_move + period} {common - level1/2} {input_move + period + 10p} {common - level2/2}
+ {input_move + 2*period} {common - level2/2} {input_move + 2*period + 10p} {common - level3/2}
+ {input_move + 3*period} {common - level3/2} {input_move + 3*period + 10p} {common - level4/2}
+ {input_move + 4*period} {common - level4/2} {input_move + 4*period + 10p} {common - level5/2}
+ {input_move + 5*period} {common - level5/2} {input_move + 5*period + 10p} {common - level6/2}
+ {input_move + 6*period} {common - level6/2} {input_move + 6*period + 10p} {common - level7/2}
+ {input_move + 7*period} {common - level7/2} {input_move + 7*period + 10p} {common - level8/2}
+ {input_move + 8*period} {common - level8/2} {input_move + 8*period + 10p} {common - level9/2}
+ {input_move + 9*period} {common - level9/2} {input_move + 9*period + 10p} {common - level10/2}
+ {input_move + 10*period} {common - level10/2} {input_move + 10*period + 10p} {common - level11/2}
+ {input_move + 11*period} {common - level11/2} {input_move + 11*period + 10p} {common - level12/2}
+ {input_move + 12*period} {common - level12/2} {input_move + 12*period + 10p} {common - level13/2}
+ {input_move + 13*period} {common - level13/2} {input_move + 13*period + 10p} {common - level14/2}
+ {input_move + 14*period} {common - level14/2} {input_move + 14*period + 10p} {common - level15/2}
+ {input_move + 15*period} {common - level15/2} {input_move + 15*period + 10p} {common - level16/2}
+ {input_move + 16*period} {common - level16/2} {input_move + 16*period + 10p} {common - level17/2}
+ {input_move + 17*period} {common - level17/2} {input_move + 17*period + 10p} {common - level18/2}
+ {input_move + 18*period} {common - level18/2} {input_move + 18*period + 10p} {common - level19/2}
+ {input_move + 19*period} {common - level19/2} {input_move + 19*period + 10p} {common - level20/2})

.control
set num_threads=1
.include bench.ctl
save v(clock) v(source_p) v(source_n) v(q)
tran 1p $sensitivity_stop
let difference = v(source_p) - v(source_n)
wrdata sensitivity_wave.txt v(clock) difference v(q)
.endc
.end

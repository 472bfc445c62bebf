* characterisation: transmitter pulse, levels and launch times into a matched line

.include bench.inc
.include ../../analog/tx_driver.sp
.include ../../analog/tx_slice.sp
.include kit_buffer.sp

* supplies, one each for energy
vdd_data vdd_data 0 {vdd}
vdd_clock vdd_clock 0 {vdd}
vbench vdd_bench 0 {vdd}
vhigh high 0 {vdd}

* bench clock through 50 ohm, reset released between its rising edges
vclock_in clock_source 0 pulse(0 {vdd} 100p 15p 15p {clock_high} {clock_period})
rclock_in clock_source clock_in 50
vreset reset 0 pwl(0 {vdd} {reset_from} {vdd} {reset_to} 0)

* words through kit buffers: zeros, 10000000, zeros, 00011111 and 11100000 (d0 first)
vword0 word0 0 pwl(0 0 {word_one} 0 {word_one_edge} {vdd} {word_gap} {vdd} {word_gap_edge} 0
+ {word_last} 0 {word_last_edge} {vdd})
vword1 word1 0 pwl(0 0 {word_last} 0 {word_last_edge} {vdd})
vword2 word2 0 pwl(0 0 {word_last} 0 {word_last_edge} {vdd})
vword3 word3 0 pwl(0 0 {word_run} 0 {word_run_edge} {vdd} {word_last} {vdd} {word_last_edge} 0)
vword4 word4 0 pwl(0 0 {word_run} 0 {word_run_edge} {vdd} {word_last} {vdd} {word_last_edge} 0)
vword5 word5 0 pwl(0 0 {word_run} 0 {word_run_edge} {vdd} {word_last} {vdd} {word_last_edge} 0)
vword6 word6 0 pwl(0 0 {word_run} 0 {word_run_edge} {vdd} {word_last} {vdd} {word_last_edge} 0)
vword7 word7 0 pwl(0 0 {word_run} 0 {word_run_edge} {vdd} {word_last} {vdd} {word_last_edge} 0)
xword7 word7 vdd_bench 0 d7 BUFx2_ASAP7_75t_L
xword6 word6 vdd_bench 0 d6 BUFx2_ASAP7_75t_L
xword5 word5 vdd_bench 0 d5 BUFx2_ASAP7_75t_L
xword4 word4 vdd_bench 0 d4 BUFx2_ASAP7_75t_L
xword3 word3 vdd_bench 0 d3 BUFx2_ASAP7_75t_L
xword2 word2 vdd_bench 0 d2 BUFx2_ASAP7_75t_L
xword1 word1 vdd_bench 0 d1 BUFx2_ASAP7_75t_L
xword0 word0 vdd_bench 0 d0 BUFx2_ASAP7_75t_L

* full swing, both pads into a matched line
xtx clock_in reset d7 d6 d5 d4 d3 d2 d1 d0 high high high high tx_data tx_clock clock_1p5
+ vdd_data vdd_clock 0 tx_slice
rdata tx_data 0 {50*rscale}
rclock tx_clock 0 {50*rscale}
xload clock_1p5 vdd_bench 0 load_tx BUFx2_ASAP7_75t_L

* 1 Gohm on every node keeps the flying capacitors' nodes from floating at DC. The operating
* point goes straight to source stepping, which takes 74 iterations at tt where the direct
* solve fails and gmin stepping then takes 1065.
.options klu method=gear rshunt=1e9 noopiter gminsteps=0
.control
set num_threads=1
.include bench.ctl
save v(tx_data) v(tx_clock) v(clock_source) i(vdd_data) i(vdd_clock)
tran 1p $tx_stop 0 $tx_step
wrdata tx_wave.txt v(tx_data) v(tx_clock) v(clock_source) i(vdd_data) i(vdd_clock)
.endc
.end

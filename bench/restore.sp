* rx_clock_restore duty error with and without a 25 mV input offset
* duty error = |high time - low time| / 2 of clock at vdd/2, which is how far the
* falling edge sits from midway between the rising edges.
.param cm=0.5 amp=0.05 offset=25m
vdd vdd 0 {vdd}

* forwarded clock at the termination output, +-100 mV differential, 15 ps edges, 50 ohm a side
vsp src_p 0 pwl(0 {cm} 7.5p {cm+amp} 75.833p {cm+amp} 90.833p {cm-amp} 159.167p {cm-amp} 166.667p {cm}) r=0
vsn src_n 0 pwl(0 {cm} 7.5p {cm-amp} 75.833p {cm-amp} 90.833p {cm+amp} 159.167p {cm+amp} 166.667p {cm}) r=0
rsp src_p in_p 50
rsn src_n in_n 50

* same clock with the offset on the positive side
vop src_offset src_p dc {offset}
rop src_offset in_offset 50

* restore stages, each loaded by sixteen wire buffers
xclean in_p in_n clock clock_b vdd 0 rx_clock_restore
xoffset in_offset in_n clock_offset clock_offset_b vdd 0 rx_clock_restore
xbc1 clock c1 vdd 0 rx_clock_buffer
xbc2 clock c2 vdd 0 rx_clock_buffer
xbc3 clock c3 vdd 0 rx_clock_buffer
xbc4 clock c4 vdd 0 rx_clock_buffer
xbc5 clock c5 vdd 0 rx_clock_buffer
xbc6 clock c6 vdd 0 rx_clock_buffer
xbc7 clock c7 vdd 0 rx_clock_buffer
xbc8 clock c8 vdd 0 rx_clock_buffer
xbc9 clock c9 vdd 0 rx_clock_buffer
xbc10 clock c10 vdd 0 rx_clock_buffer
xbc11 clock c11 vdd 0 rx_clock_buffer
xbc12 clock c12 vdd 0 rx_clock_buffer
xbc13 clock c13 vdd 0 rx_clock_buffer
xbc14 clock c14 vdd 0 rx_clock_buffer
xbc15 clock c15 vdd 0 rx_clock_buffer
xbc16 clock c16 vdd 0 rx_clock_buffer
xbo1 clock_offset o1 vdd 0 rx_clock_buffer
xbo2 clock_offset o2 vdd 0 rx_clock_buffer
xbo3 clock_offset o3 vdd 0 rx_clock_buffer
xbo4 clock_offset o4 vdd 0 rx_clock_buffer
xbo5 clock_offset o5 vdd 0 rx_clock_buffer
xbo6 clock_offset o6 vdd 0 rx_clock_buffer
xbo7 clock_offset o7 vdd 0 rx_clock_buffer
xbo8 clock_offset o8 vdd 0 rx_clock_buffer
xbo9 clock_offset o9 vdd 0 rx_clock_buffer
xbo10 clock_offset o10 vdd 0 rx_clock_buffer
xbo11 clock_offset o11 vdd 0 rx_clock_buffer
xbo12 clock_offset o12 vdd 0 rx_clock_buffer
xbo13 clock_offset o13 vdd 0 rx_clock_buffer
xbo14 clock_offset o14 vdd 0 rx_clock_buffer
xbo15 clock_offset o15 vdd 0 rx_clock_buffer
xbo16 clock_offset o16 vdd 0 rx_clock_buffer
* clock lane dividers on the complements
cdc clock_b 0 {2f*cscale}
cdo clock_offset_b 0 {2f*cscale}

.control
tran 0.5p 2.2n 0 0.5p
let half = v(vdd)[0]/2
set half = "$&half"

* one settled period of each output, from its first rising edge after 1.8 ns
meas tran rise_clean when v(clock)=$half rise=1 td=1.8n
set edge = "$&rise_clean"
meas tran fall_clean when v(clock)=$half fall=1 td=$edge
set edge = "$&fall_clean"
meas tran next_clean when v(clock)=$half rise=1 td=$edge
let duty_error_ps = abs((fall_clean - rise_clean) - (next_clean - fall_clean))/2*1e12
print duty_error_ps

meas tran rise_offset when v(clock_offset)=$half rise=1 td=1.8n
set edge = "$&rise_offset"
meas tran fall_offset when v(clock_offset)=$half fall=1 td=$edge
set edge = "$&fall_offset"
meas tran next_offset when v(clock_offset)=$half rise=1 td=$edge
let duty_error_offset_ps = abs((fall_offset - rise_offset) - (next_offset - fall_offset))/2*1e12
print duty_error_offset_ps

* the offset as it reaches the restore input
let input_difference = v(in_offset) - v(in_p)
meas tran input_offset avg input_difference from=1.8n to=2.1333n
let input_offset_mv = input_offset*1e3
print input_offset_mv
.endc
.end

* clock path as in the lane: restore, trunk, this wire's buffer with the other fifteen folded
* into one, the coarse line and both interpolators on its taps

.include bench.inc
.include levels.inc
vdd vdd 0 {vdd}

* forwarded clock at the restore input, +-50 mV a side, 15 ps edges, rising through 0.5 V at 0, T, 2T ...
.param cm=0.5 amp=0.05
vsp src_p 0 pwl(0 {cm} 7.5p {cm+amp} {input_fall} {cm+amp} {input_low} {cm-amp} {input_rise} {cm-amp}
+ {input_period} {cm}) r=0
vsn src_n 0 pwl(0 {cm} 7.5p {cm-amp} {input_fall} {cm-amp} {input_low} {cm+amp} {input_rise} {cm+amp}
+ {input_period} {cm}) r=0
rsp src_p in_p 50
rsn src_n in_n 50

* restore, trunk and the tree, with the slicer, divider and demultiplexer gates as capacitors
xrestore in_p in_n trunk trunk_b vdd 0 rx_clock_restore
xbuffer trunk wire_clock vdd 0 rx_clock_buffer
xshares trunk shares vdd 0 rx_clock_buffer units=15
cdivider trunk_b 0 {2f*cscale}
xline wire_clock tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 vdd 0 rx_delay_coarse
xeven tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 even6 even5 even4 even3 even2 even1 even0
+ clock_even clock_even_b vdd 0 rx_interpolator
xodd tap8 tap7 tap6 tap5 tap4 tap3 tap2 tap1 tap0 odd6 odd5 odd4 odd3 odd2 odd1 odd0
+ clock_odd clock_odd_b vdd 0 rx_interpolator
cslicer_even clock_even 0 {3f*cscale}
cother_even clock_even_b 0 {2f*cscale}
cslicer_odd clock_odd 0 {3f*cscale}
cother_odd clock_odd_b 0 {2f*cscale}

* Every inverter chain sits at mid-rail at DC, so the runs start from initial conditions
* on the restore's coupling nodes, taken from its own operating point.
.ic v(in_p)=0.5 v(in_n)=0.5 v(xrestore.gp)={restore_bias}
+ v(xrestore.ap)={restore_bias} v(xrestore.an)={restore_bias}
.option klu

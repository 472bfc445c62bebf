* Self-bias point of the restore input for the delay bench
.include delay_cells.inc

vdd vdd 0 {vdd}
vsp in_p 0 0.5
vsn in_n 0 0.5
xrestore in_p in_n trunk trunk_b vdd 0 rx_clock_restore

.control
set num_threads=1
op
print v(xrestore.gp)
.endc
.end

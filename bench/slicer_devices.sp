* slicer chain: device list for the mismatch draw
.include slicer_netlist.spice
.include slicer_chain.sp

.control
set num_threads=1
op
listing expand
.endc
.end

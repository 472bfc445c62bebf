# ASAP7 units: ps
create_clock -name clock_1p5 -period 666 [get_ports clock_1p5]

# ASAP7 units: ps
create_clock -name word_clock -period 1333 [get_ports word_clock]
create_clock -name clock_local -period 10000 [get_ports clock_local]
set_clock_groups -asynchronous -group word_clock -group clock_local

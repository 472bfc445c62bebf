raw reader fixture, RC step and a resistive supply load
vsup sup 0 dc 0.7
vin in 0 pwl(0 0 100p 0 115p 0.7)
r1 in out 1k
c1 out 0 20f
rload sup 0 7k

.control
set num_threads=1
tran 1p 600p
write rc_binary.raw
set filetype=ascii
write rc_ascii.raw
.endc
.end

* ngspice_ac.sp: RC low-pass written by wrdata, one real and one complex vector

V1 a 0 dc 0 ac 1
R1 a b 1k
C1 b 0 159.155n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
ac dec 2 10 10k
let gain = mag(v(b))
wrdata ngspice_ac.dat gain v(b)
.endc
.end

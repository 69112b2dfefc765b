* failing operating point
i1 0 a 1m
c1 a 0 1p
r1 b 0 1k
.control
set num_threads=1
set numdgt=12
destroy all
op
let dark_vin = v(a)
print dark_vin
.endc
.end

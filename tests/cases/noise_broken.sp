A divider with a device of no known model

vin in 0 dc 0 ac 1
r1 in out 1k
m1 out in 0 0 nokit w=1 l=1
.option sparse

.control
set num_threads=1
noise v(out) vin dec 10 100 10meg 1
.endc
.end

Two 1 kohm resistors as a divider

vin in 0 dc 0 ac 1
r1 in out 1k
r2 out 0 1k
.option sparse

.control
set num_threads=1
set sqrnoise
set filetype=ascii
noise v(out) vin dec 10 100 10meg 1
setplot noise1
write spectrum.raw all
.endc
.end

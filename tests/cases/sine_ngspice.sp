clean 2 MHz sine into an RC load
* ============================================================================
* sine_ngspice.sp    Clean sine for the THD floor of the meter
* ============================================================================
vsrc   src  0    sin(0.75 0.3 2meg)
rsrc   src  out  1k
cload  out  0    1p
rload  out  0    50k

.tran 1n 30u 0 1n

.control
set num_threads=1
run
wrdata sine_ngspice.txt v(out)
.endc
.end

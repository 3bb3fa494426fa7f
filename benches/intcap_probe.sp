intcap probe
XC a 0 intcap
va a 0 pulse(0 1 1n 1n 1n 10n 20n)
.control
set num_threads=1
tran 0.1n 5n
meas tran q integ i(va) from=0 to=5n
.endc
.end

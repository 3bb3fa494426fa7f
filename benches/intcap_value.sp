integrating capacitor, capacitance between TOP and BOT

Vdrive DRIVE 0 dc 0 ac 1
Rdrive DRIVE TOP 1k
Xcap TOP BOT intcap
Vsense BOT 0 dc 0

.control
set num_threads=1
ac lin 1 1e6 1e6

* from the impedance between the plates, so the source resistance drops out
let z = (v(top) - v(bot))/i(vsense)
let cap_pf = abs(1/(2*pi*1e6*imag(z)))*1e12
print cap_pf
.endc
.end

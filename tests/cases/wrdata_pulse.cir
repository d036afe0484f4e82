ARLINQ measurement case: two pulse phases written by wrdata
* ==============================================================================
* wrdata_pulse.cir : two pulse phases for the wrdata reader
* ==============================================================================

* Rising crossings of 0.6 V at 0.11 ns and 0.38 ns, falling at 0.51 ns and 0.88 ns
va a 0 pulse(0 1.2 0.10n 20p 40p 0.37n 1n)
vb b 0 pulse(0 1.2 0.37n 20p 40p 0.47n 1n)

.tran 20p 3n
.control
run
set wr_vecnames
wrdata wrdata_pulse.txt v(a) v(b)
.endc
.end

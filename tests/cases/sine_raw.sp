* ==============================================================================
* sine_raw.sp    Known sine written as binary and ASCII raw files
* ==============================================================================
* The differential pair outp - outn is a 5.6 GHz sine of 0.35 V peak about a
* 0.9 V common mode. The AC plot of the RC low pass filt has its pole at
* 1 / (2 pi 1k 10f) = 15.915 GHz.

* ------------------------------------------------------------------------------
* Sources and load
* ------------------------------------------------------------------------------
vp      outp   0      sin(0.9  0.175 5.6e9) ac 1
vn      outn   0      sin(0.9 -0.175 5.6e9)
rfilt   outp   filt   1k
cfilt   filt   0      10f

* ------------------------------------------------------------------------------
* Runs and raw files
* ------------------------------------------------------------------------------
* Each file holds the transient plot followed by the AC plot, so that the
* reader sees several plots, real and complex data, in both formats.
.control
set num_threads=1
tran 2p 10n
ac lin 5 1e9 5e9
set filetype=binary
setplot tran1
write sine_binary.raw v(outp) v(outn)
set appendwrite
setplot ac1
write sine_binary.raw v(filt)
unset appendwrite
set filetype=ascii
setplot tran1
write sine_ascii.raw v(outp) v(outn)
set appendwrite
setplot ac1
write sine_ascii.raw v(filt)
quit
.endc
.end

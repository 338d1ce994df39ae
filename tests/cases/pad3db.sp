matched 3 dB pad between 50 ohm ports
.temp @TEMP@
Vsrc src 0 dc 0 ac 1
Rsrc src in 50 dtemp={16.85-@TEMP@}
* T pad for a power ratio of exactly 2
R1 in mid 8.578644
R2 mid 0 141.42136
R3 mid out 8.578644
Rload out 0 50 noisy=0
.control
noise v(out) vsrc lin 3 470e6 670e6
setplot noise1
wrdata pad_noise.txt inoise_spectrum
.endc
.end

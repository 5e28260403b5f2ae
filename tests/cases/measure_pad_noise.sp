matched 6 dB differential pi pad, noise referred to the source EMF
* rsrc and rload are noiseless, so the input-referred noise is the pad's own
* and the noise figure at 290 K equals the 6.00 dB loss
vsrc srcp 0 dc 0 ac 1
rsrc srcp inp 100 noisy=0
rshunt_in inp 0 300.9520475074491
rseries_p inp outp 37.35187703354018
rseries_n 0 outn 37.35187703354018
rshunt_out outp outn 300.9520475074491
rload outp outn 100 noisy=0
.options temp=16.85
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(outp,outn) vsrc lin 21 0.5e9 2.5e9
setplot noise1
wrdata noise.dat inoise_spectrum onoise_spectrum
.endc
.end

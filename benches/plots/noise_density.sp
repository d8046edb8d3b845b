* noise_density: input-referred noise density from 0.1 Hz to 100 kHz at the tissue source, recording state
* For the datasheet's plot only. Default solver (KLU breaks .noise).
.include ../../cells/juramp_channel.spice
.include ../rig.inc
.include ../ctl_record.inc
vsig tissue vref dc 0 ac 1
.control
set wr_singlescale
set wr_vecnames
op
noise v(out) vsig dec 20 0.1 100k
setplot noise1
wrdata noise_density.dat inoise_spectrum onoise_spectrum
setplot noise2
let noise_wide_uvrms = inoise_total * 1e6
print noise_wide_uvrms
.endc
.end

* noise_spike: input-referred noise from 300 Hz to 10 kHz at the tissue source, recording state in
* spike mode, the electrode's 5 kohm included. Default solver (KLU breaks .noise).
.include ../cells/juramp_channel.spice
.include rig.inc
.include ctl_spike.inc
vsig tissue vref dc 0 ac 1
.control
op
noise v(out) vsig dec 50 300 10k
setplot noise2
let spike_noise_uvrms = inoise_total * 1e6
print spike_noise_uvrms
.endc
.end

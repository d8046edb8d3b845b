* noise: input-referred noise from 300 Hz to 10 kHz at the tissue source, recording state.
* .noise refers the output noise to vsig; the electrode's 5 kohm is in the circuit, so its noise
* is included. Default solver (KLU breaks .noise). The summary argument (1) makes ngspice keep each
* device's integrated part, which benches/measure/noise_share.py books to the blocks.
.include ../cells/juramp_channel.spice
.include rig.inc
.include ctl_record.inc
vsig tissue vref dc 0 ac 1
.control
op
noise v(out) vsig dec 50 300 10k 1
setplot noise2
let noise_uvrms = inoise_total * 1e6
print noise_uvrms
print all > noise_totals.txt
.endc
.end

* psrr: input-referred supply rejection at 1 kHz, recording state
* Two ac runs: the tissue alone, then the supply alone (vref keeps its own source in the rig, so the supply
* reaches out only through the channel). psrr_db is the tissue gain less the supply gain, both to out.
.include ../cells/juramp_channel.spice
.include rig.inc
.include ctl_record.inc
vsig tissue vref dc 0 ac 1

.control
op
ac dec 10 100 10k
meas ac sig_db find vdb(out) at=1k
set sig = $&sig_db
alter @vsig[acmag] = 0
alter @vsup[acmag] = 1
ac dec 10 100 10k
meas ac sup_db find vdb(out) at=1k
let psrr_db = $sig - sup_db
echo "psrr_db = $&psrr_db"
echo "sup_gain_db = $&sup_db"
.endc
.end

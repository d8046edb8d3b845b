* ota_ol: open-loop gain of the main amplifier with its bias cell, out held at vref - 0.3 V, vref and vref + 0.3 V
* A bench-side loop sets the level: out returns to inn through 10 GH and a level shift, and 1 F holds inn for ac,
* so v(out)/v(inp) is the open-loop gain. Load: the 2 pF sampling capacitor and C_f.
vsup vdd 0 {vdd}
ven en_d 0 {vdd}
ren en_d en 1k
iref ibias 0 0.5u
xbias vdd 0 ibias en vbp vcn enb juramp_bias
vcm inp_d 0 dc {vdd/2} ac 1
rcm inp_d inp 1k
xa1 vdd 0 inp inn out vbp vcn en juramp_ota
lfb out fb 1e10
vshift fb inn dc 0
chold inn 0 1
cload out 0 2p
xcf inn out sky130_fd_pr__cap_mim_m3_1 w=18.55 l=18.55

.control
set wr_singlescale
* out low
alter vshift dc = -0.3
op
let out_lo_v = v(out)
set outlo = $&out_lo_v
ac dec 10 0.1 100meg
meas ac aol_lo_db find vdb(out) at=1
set lo = $&aol_lo_db
* out at vref
alter vshift dc = 0
op
let out_mid_v = v(out)
set outmid = $&out_mid_v
ac dec 10 0.1 100meg
meas ac aol_mid_db find vdb(out) at=1
meas ac a10k find vm(out) at=10k
let gbw_hz = a10k * 10k
set mid = $&aol_mid_db
set gbw = $&gbw_hz
* out high
alter vshift dc = 0.3
op
let out_hi_v = v(out)
set outhi = $&out_hi_v
ac dec 10 0.1 100meg
meas ac aol_hi_db find vdb(out) at=1
set hi = $&aol_hi_db

* worst of the three
let aol_min_db = $lo
if $mid < aol_min_db
  let aol_min_db = $mid
end
if $hi < aol_min_db
  let aol_min_db = $hi
end
echo "aol_min_db = $&aol_min_db"
echo "aol_lo_db = $lo"
echo "aol_mid_db = $mid"
echo "aol_hi_db = $hi"
echo "gbw_hz = $gbw"
echo "out_lo_v = $outlo"
echo "out_mid_v = $outmid"
echo "out_hi_v = $outhi"
.endc
.end

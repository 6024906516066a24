* bootstrap.sp  Net charge at low storage voltage, -14 dBm
* ----------------------------------------------------------------------------
* With VSTORE held low the compensation has no bias of its own and the
* multiplier must charge the storage uncompensated, then bring its own bias
* up. The storage comes up from 0 V in 0.5 us with RF off and the carrier
* starts 0.5 us after. The net charge current is averaged over 200 periods
* after the settle, which is short below 1 V, where the feed bias has too
* little supply to run; scripts/held_bench.tcl runs the deck as its two
* halves and adds their currents.
* ----------------------------------------------------------------------------
.param pdbm    = {pin_dbm}
.param rsel    = 1
.param trf     = 1u
.param tsettle = {trf + (vhold < 1 ? 4u : 9u)}
.include common/rf.inc

VHOLD  VSTORE  0       PWL(0 0 0.5u {vhold})

.tran {part_step} {tfirst + 201/freq} 0 {part_step}

.control
save i(vhold) v(kfreq) v(kfirst)
run
let period = 1/v(kfreq)[0]
let tstart = v(kfirst)[0]
let tstop  = tstart + 200*period
meas tran inet avg i(vhold) from=$&tstart to=$&tstop
echo "window main $&inet"
.endc
.end

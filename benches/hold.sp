Niptide bitcell hold butterfly at the 0.50 V qualification rail
* ============================================================================
* hold.sp  Bitcell hold butterfly and retention leakage
* ============================================================================

* ----------------------------------------------------------------------------
* Cell and its surroundings
* ----------------------------------------------------------------------------

xcell   bl blb wl vdda vss bitcell

Vdda    vdda  0  0.50
Vss     vss   0  0

* bitlines parked at the rail, wordline held low by its clamp
Rbl     vdda  bl    10k
Rblb    vdda  blb   10k
Vwl     wlsrc 0     0
Rwl     wlsrc wl    10k

* ----------------------------------------------------------------------------
* Loop breakers
* ----------------------------------------------------------------------------
* Each storage node has its own forcing source. The one in use is joined by
* 1 mOhm and the idle one by 1 POhm, and only the resistors are altered, so
* both halves of the butterfly see the same mismatch draw.

Vforceq   forceq  0  0
Rforceq   forceq  xcell.q   1m
Vforceqb  forceqb 0  0
Rforceqb  forceqb xcell.qb  1e15

.control
set hold = 0.50
set retention = 0.60
shell rm -f hold_curves.txt
save v(xcell.q) v(xcell.qb) i(vdda)

* half with q forced
alter vdda dc = $hold
dc vforceq 0 $hold 5m

* half with qb forced
alter rforceq = 1e15
alter rforceqb = 1m
dc vforceqb 0 $hold 5m

* sweep, v(qb) with q forced, v(q) with qb forced
set wr_singlescale
wrdata hold_curves.txt dc1.v(xcell.qb) dc2.v(xcell.q)

* Retention current with q held at 0 V. The current that the forcing source
* sinks equals what the q pull-down would carry, so the rail current is the
* cell's own, including the bitline leakage through the access devices.
alter rforceq = 1m
alter rforceqb = 1e15
alter vforceq dc = 0
alter vdda dc = $retention
op
let cell_leak_na = -i(vdda) * 1e9
print cell_leak_na
.endc

.end

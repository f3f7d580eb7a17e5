gm pair small-signal transconductance at start-up

* ==============================================================================
* gm_pair_gm.sp  differential gm of the pair at its start-up bias
* ==============================================================================

* The tail takes 1.134 mA, what the six 200 uA units of tail_mirror sink from
* ngate at the operating point of a just-enabled core (tank-noise run at tt,
* doc/start_noise.md). A core starts from that point, before the swing grows.
.param itail = 1.134m

* ------------------------------------------------------------------------------
* Pair with both drains at vdd
* ------------------------------------------------------------------------------

* The ideal sources hold p and n at the tank's DC level, vdd, and drive them
* with 1 V differential in the .ac run.
vsupply vdd  0   {vdd}
vdrive_p p   vdd dc 0 ac 0.5
vdrive_n n   vdd dc 0 ac 0.5 180
xdut     p n tail 0 gm_pair
itail    tail 0 {itail}

.control
save vdrive_p#branch vdrive_n#branch tail

* ------------------------------------------------------------------------------
* Differential admittance
* ------------------------------------------------------------------------------

* The pair looks like -(gm - gds)/2 across the tank, so the effective gm is
* twice the in-phase current that the p source takes in, per volt of drive.
op
let tail_v = v(tail)
print tail_v
ac lin 1 2.4g 2.4g
let y_diff = -vdrive_p#branch
let gm_ms  = -2 * real(y_diff) * 1e3

print gm_ms
.endc

.end

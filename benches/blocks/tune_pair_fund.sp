tuning pair steered fundamental at code 0 and the smallest tank swing

* ==============================================================================
* tune_pair_fund.sp  steered fundamental of the tuning pair at code 0
* ==============================================================================

.include build/cells/tune_pair.spice

* Code 0 steers the DAC's four floor units of 200 uA, 0.8 mA (0.791 mA at tt).
* The smallest tank swing is 0.61 V peak differential: tank Q at ss_cold and
* code 0 (2.30 GHz) in the schematic's band run, whose 506 mV buffer amplitude
* is the band's lowest. Each drive node swings 0.30 V.
.param freq  = 2.4g
.param itail = 0.8m
.param swing = 0.30
.csparam frequency    = {freq}
.csparam tail_current = {itail}

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

vsupply vdd 0 {vdd}
vground vss 0 0

* ------------------------------------------------------------------------------
* Pair driven as by the other tank
* ------------------------------------------------------------------------------

* The drains sit at vdd through zero-volt meters, acquire is low and the
* centre tap is tied to vdd.
vdrive_p drive_p 0 sin({vdd} {swing} {freq})
vdrive_n drive_n 0 sin({vdd} {-swing} {freq})
vmeter_p vdd sp 0
vmeter_n vdd sn 0
xdut     drive_p drive_n sp sn vdd tail 0 vdd vss tune_pair
itail    tail 0 {itail}

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Transient, ten periods after four
* ------------------------------------------------------------------------------

save i(vmeter_p) i(vmeter_n)
tran 1p 5.84n 0 1p
let period  = 1 / frequency
let t_start = 4 * period
let t_stop  = 14 * period
let omega   = 2 * pi * frequency

* ------------------------------------------------------------------------------
* Fundamental of the differential drain current
* ------------------------------------------------------------------------------

let drain     = i(vmeter_p) - i(vmeter_n)
let drain_cos = drain * cos(omega * time)
let drain_sin = drain * sin(omega * time)
meas tran cos_integral integ drain_cos from=$&t_start to=$&t_stop
meas tran sin_integral integ drain_sin from=$&t_start to=$&t_stop
let fundamental = 2 * sqrt(cos_integral^2 + sin_integral^2) / (t_stop - t_start)
let fundamental_ma = 1e3 * fundamental
let steer_ratio = fundamental / tail_current

echo "fundamental_ma = $&fundamental_ma"
echo "steer_ratio = $&steer_ratio"
.endc
.end

Bias cell references, pin currents and power-down

.param fast=1
.param period={fast > 0.5 ? 24.692n : 868.056n}
.param enable_time={6*period}
.param release_time={enable_time + 20*period}
.param disable_time={enable_time + 50*period}
.param stop_time={disable_time + 30*period}
.param vcmo_nominal={0.35*vdd}
.param vcmx_nominal={0.25*vdd}
.param fast_pin_ratio={fast > 0.5 ? 1.25 : 1}

* Drive supplies and reference current
vsupply vdd 0 {vdd}
vcell_supply vdd cell_vdd 0
vbench bench_supply 0 {vdd}
ireference bench_supply ibias 10u
rreference bench_supply ibias 10Meg
vfast fast 0 {fast*vdd}
ven en 0 pwl(0 0 {enable_time} 0 {enable_time + 100p} {vdd} {disable_time} {vdd} {disable_time + 100p} 0)

xbias ibias fast en ib1 ib2 ib3 vcmo vcmx cell_vdd 0 bias

* Load the pins like OTA bias diodes
vsense1 pin1 ib1 0
vsense2 pin2 ib2 0
vsense3 pin3 ib3 0
xload1 pin1 pin1 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=3.84p ad=3.04p ps=25.92u pd=17.52u
xload2 pin2 pin2 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=3.84p ad=3.04p ps=25.92u pd=17.52u
xload3 pin3 pin3 vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=3.84p ad=3.04p ps=25.92u pd=17.52u
cpin1 pin1 vdd 2.5p
cpin2 pin2 vdd 2.5p
cpin3 pin3 vdd 2.5p

* Copy pin 1 into an OTA tail to see the current left in power-down
xtail1 tail1 pin1 vdd vdd sg13_lv_pmos w=128u l=1u ng=32 as=25.12p ad=24.32p ps=148.6u pd=140.2u
vtail1 tail1 0 0.6

* Clock the switched loads at the master rate while en is high
* Phase one is high in the first half period and phase two in the second, with 0.5 ns between them.
vclock1 clock1 0 pulse(0 {vdd} 0.25n 100p 100p {period/2 - 0.7n} {period})
vclock2 clock2 0 pulse(0 {vdd} {period/2 + 0.25n} 100p 100p {period/2 - 0.7n} {period})
bphase1 phase1 0 v = v(clock1)*v(en)/{vdd}
bphase2 phase2 0 v = v(clock2)*v(en)/{vdd}

* Dump charge into vcmx at both clock edges
* Each capacitor is charged away from vcmx in one phase and dumped onto it in the other:
* -160 fC at the rising edge, +120 fC at the falling edge, the worst steps seen on the filter's vcmx.
vxlow xlow 0 {vcmx_nominal - 0.16}
vxhigh xhigh 0 {vcmx_nominal + 0.12}
xxlow_charge xlow xlow_plate phase2 0 switch_n w=4u l=0.13u
xxlow_dump xlow_plate vcmx phase1 0 switch_n w=4u l=0.13u
xxlow_cap xlow_plate 0 cap_cmim w=25.7u l=25.7u
xxhigh_charge xhigh xhigh_plate phase1 0 switch_n w=4u l=0.13u
xxhigh_dump xhigh_plate vcmx phase2 0 switch_n w=4u l=0.13u
xxhigh_cap xhigh_plate 0 cap_cmim w=25.7u l=25.7u

* Dump charge into vcmo the same way
vohigh ohigh 0 {vcmo_nominal + 0.15}
volow olow 0 {vcmo_nominal - 0.1}
xohigh_charge ohigh ohigh_plate phase2 0 switch_n w=1u l=0.13u
xohigh_dump ohigh_plate vcmo phase1 0 switch_n w=1u l=0.13u
xohigh_cap ohigh_plate 0 cap_cmim w=12.9u l=12.9u
xolow_charge olow olow_plate phase1 0 switch_n w=1u l=0.13u
xolow_dump olow_plate vcmo phase2 0 switch_n w=1u l=0.13u
xolow_cap olow_plate 0 cap_cmim w=12.9u l=12.9u

* Sweep the pins of a second cell
* The pin moves from 0.35 V to vdd - 0.3 V while vsweep goes from 0 to 1.
vsweep sweep 0 0
bpin swept_pin 0 v = 0.35 + v(sweep)*({vdd} - 0.65)
iswept_reference bench_supply swept_ibias 10u
rswept_reference bench_supply swept_ibias 10Meg
vswept_en swept_en 0 {vdd}
xswept swept_ibias fast swept_en swept1 swept2 swept3 swept_vcmo swept_vcmx vdd 0 bias
vswept1 swept_pin swept1 0
vswept2 swept_pin swept2 0
vswept3 swept_pin swept3 0

* Pass the period and supply to the control block
vperiod period_value 0 {period}
vsupply_value supply_value 0 {vdd}
vratio_value ratio_value 0 {fast_pin_ratio}

.save v(en) v(vcmo) v(vcmx) v(xbias.vcmo_set) v(xbias.vcmx_set) v(period_value) v(supply_value) v(ratio_value)
+ i(vcell_supply) i(vtail1) i(vsense1) i(vsense2) i(vsense3) i(vswept1) i(vswept2)
.tran {period/50} {stop_time} 0 {period/50}

.control
* Run en high and low again
echo "bias: transient from power-down"
run
let t_period = v(period_value)[0]
let vdd_value = v(supply_value)[0]
let pin_ratio = v(ratio_value)[0]
let t_en = 6*t_period
let t_release = 26*t_period
let t_off = 56*t_period
let t_last = 55*t_period
let t_stop = 86*t_period
let t_before = 2*t_period
let t_after = 76*t_period
echo "bias: period $&t_period s, vdd $&vdd_value V"

* Measure the references after the reset window
let vcmo_low = 0.35*vdd_value - 0.01
let vcmx_low = 0.25*vdd_value - 0.01
let vcmo_error = abs(v(vcmo) - 0.35*vdd_value)
let vcmx_error = abs(v(vcmx) - 0.25*vdd_value)
meas tran vcmo_worst max vcmo_error from=$&t_release to=$&t_off
meas tran vcmx_worst max vcmx_error from=$&t_release to=$&t_off
meas tran vcmo_mean avg v(vcmo) from=$&t_release to=$&t_off
meas tran vcmx_mean avg v(vcmx) from=$&t_release to=$&t_off
let reference_error_mv = 1000*(vcmo_worst + vcmx_worst + abs(vcmo_worst - vcmx_worst))/2
let vcmo_error_mv = 1000*vcmo_worst
let vcmx_error_mv = 1000*vcmx_worst
let vcmo_offset_mv = 1000*(vcmo_mean - 0.35*vdd_value)
let vcmx_offset_mv = 1000*(vcmx_mean - 0.25*vdd_value)

* Find when each reference first comes within 10 mV
meas tran vcmo_rise when v(vcmo)=$&vcmo_low rise=1 from=$&t_en to=$&t_off
meas tran vcmx_rise when v(vcmx)=$&vcmx_low rise=1 from=$&t_en to=$&t_off
let reference_rise_periods = ((vcmo_rise + vcmx_rise + abs(vcmo_rise - vcmx_rise))/2 - t_en)/t_period

* Compare the divider set points with their targets
meas tran vcmo_set_mean avg v(xbias.vcmo_set) from=$&t_release to=$&t_off
meas tran vcmx_set_mean avg v(xbias.vcmx_set) from=$&t_release to=$&t_off
let vcmo_set_offset_mv = 1000*(vcmo_set_mean - 0.35*vdd_value)
let vcmx_set_offset_mv = 1000*(vcmx_set_mean - 0.25*vdd_value)

* Measure the pin currents while running
* Pins 2 and 3 have 40 burst fingers against the 32 of pin 1, so the spread is taken after dividing
* their currents by that ratio in the burst range.
meas tran on1 avg i(vsense1) from=$&t_release to=$&t_off
meas tran on2 avg i(vsense2) from=$&t_release to=$&t_off
meas tran on3 avg i(vsense3) from=$&t_release to=$&t_off
meas tran cell_on avg i(vcell_supply) from=$&t_release to=$&t_off
let ib1_ua = 1e6*on1
let ib2_ua = 1e6*on2
let ib3_ua = 1e6*on3
let scaled2 = on2/pin_ratio
let scaled3 = on3/pin_ratio
let ib_scaled_ua = 1e6*(on1 + scaled2 + scaled3)/3
let spread12 = abs(on1 - scaled2)
let spread23 = abs(scaled2 - scaled3)
let spread13 = abs(on1 - scaled3)
let spread_a = (spread12 + spread23 + abs(spread12 - spread23))/2
let ib_spread_pct = 100*(spread_a + spread13 + abs(spread_a - spread13))/2/(ib_scaled_ua*1e-6)
let cell_power_uw = 1e6*cell_on*vdd_value
let ib1_error = abs(i(vsense1)/on1 - 1)
meas tran ib1_settled when ib1_error=0.01 cross=last from=$&t_en to=$&t_last
let ib_settle_periods = (ib1_settled - t_en)/t_period

* Measure the power-down currents before en rises and after it falls
meas tran cell_off_before avg i(vcell_supply) from=$&t_before to=$&t_en
meas tran cell_off_after avg i(vcell_supply) from=$&t_after to=$&t_stop
meas tran pin_off_before avg i(vsense1) from=$&t_before to=$&t_en
meas tran pin_off_after avg i(vsense1) from=$&t_after to=$&t_stop
meas tran tail_off_before avg i(vtail1) from=$&t_before to=$&t_en
meas tran tail_off_after avg i(vtail1) from=$&t_after to=$&t_stop
meas tran tail_on avg i(vtail1) from=$&t_release to=$&t_off
let cell_off_na = 1e9*(cell_off_before + cell_off_after + abs(cell_off_before - cell_off_after))/2
let pin_off_na = 1e9*(abs(pin_off_before) + abs(pin_off_after) + abs(abs(pin_off_before) - abs(pin_off_after)))/2
let tail_off_na = 1e9*(tail_off_before + tail_off_after + abs(tail_off_before - tail_off_after))/2
let tail_on_ua = 1e6*tail_on

* Report the transient figures
echo "bias: transient results"
print reference_error_mv vcmo_error_mv vcmx_error_mv vcmo_offset_mv vcmx_offset_mv
print reference_rise_periods ib_settle_periods vcmo_set_offset_mv vcmx_set_offset_mv
print ib1_ua ib2_ua ib3_ua ib_spread_pct cell_power_uw cell_off_na pin_off_na tail_on_ua tail_off_na

* Sweep the pin voltage of a 32-finger and a 40-finger pin
echo "bias: pin sweep"
dc vsweep 0 1 0.02
let swept1_mean = mean(i(vswept1))
let swept2_mean = mean(i(vswept2))
let pin1_error_pct = 100*vecmax(abs(i(vswept1)/swept1_mean - 1))
let pin2_error_pct = 100*vecmax(abs(i(vswept2)/swept2_mean - 1))
let pin_error_pct = (pin1_error_pct + pin2_error_pct + abs(pin1_error_pct - pin2_error_pct))/2
print pin1_error_pct pin2_error_pct pin_error_pct
rusage
* Leave before ngspice runs the .tran card a second time after this block.
quit
.endc

.end

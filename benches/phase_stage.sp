Phase driver stage delays and edges

.include cells/phase_driver.spice

* Apply supply and master clock through 50 Ohm
Vsupply vdd 0 {vdd}
Vclock clock_source 0 PULSE(0 {vdd} 5n 100p 100p 12.245n 24.69n)
Rclock clock_source clk 50

* Raise q early and late in the clock low time
Vq_early q_early 0 PULSE(0 {vdd} 19.5n 100p 100p 20.5n 100n)
Vq_late q_late 0 PULSE(0 {vdd} 27n 100p 100p 13n 100n)
Venable e_n 0 0

* Drive the buffer and delay stages
Vphase a 0 PULSE(0 {vdd} 2n 100p 100p 20n 100n)

* Place stages under test
Xretime_early clk q_early e_n g_early vdd 0 retime
Xretime_late clk q_late e_n g_late vdd 0 retime
Xdrive a g_drive vdd 0 drive
Xdelay_short a g_short vdd 0 delay_short
Xdelay_long a g_long g_long_n vdd 0 delay_long

* Load every output with 0.2 pF
Cearly g_early 0 0.2p
Clate g_late 0 0.2p
Cdrive g_drive 0 0.2p
Cshort g_short 0 0.2p
Clong g_long 0 0.2p

* Use gear and a 10 ps step because trapezoidal or a 2 ps step stopped with timestep too small
.options method=gear reltol=1e-4
.tran 10p 50n

.control
save vdd clk a g_early g_late g_drive g_short g_long
echo running transient
run
let vdd_value = v(vdd)[0]
let half = vdd_value/2
let low = 0.1*vdd_value
let high = 0.9*vdd_value

* Measure retime delays from the second clk rise
* Each result is preset to 1 s, so a failed measurement shows up as a huge figure.
let delay_early = 1
meas tran delay_early trig v(clk) val=$&half rise=2 targ v(g_early) val=$&half fall=1
let retime_early_ps = delay_early*1e12
print retime_early_ps

let delay_late = 1
meas tran delay_late trig v(clk) val=$&half rise=2 targ v(g_late) val=$&half fall=1
let retime_late_ps = delay_late*1e12
print retime_late_ps

let retime_skew_ps = abs(delay_late - delay_early)*1e12
print retime_skew_ps

* Measure stage delays on the opening edge
let short_fall = 1
meas tran short_fall trig v(a) val=$&half fall=1 targ v(g_short) val=$&half fall=1
let delay_short_ps = short_fall*1e12
print delay_short_ps

let long_fall = 1
meas tran long_fall trig v(a) val=$&half fall=1 targ v(g_long) val=$&half fall=1
let delay_long_ps = long_fall*1e12
print delay_long_ps

* Measure retime output edges
let fall_time = 1
meas tran fall_time trig v(g_early) val=$&high fall=1 targ v(g_early) val=$&low fall=1
let fall_ps = fall_time*1e12
print fall_ps

let rise_time = 1
meas tran rise_time trig v(g_early) val=$&low rise=1 targ v(g_early) val=$&high rise=1
let rise_ps = rise_time*1e12
print rise_ps

* Find the slowest edge of every output
let edge_worst_ps = 0
foreach node g_early g_late g_drive g_short g_long
  let edge_fall = 1
  let edge_rise = 1
  meas tran edge_fall trig v($node) val=$&high fall=1 targ v($node) val=$&low fall=1
  meas tran edge_rise trig v($node) val=$&low rise=1 targ v($node) val=$&high rise=1
  if edge_fall*1e12 > edge_worst_ps
    let edge_worst_ps = edge_fall*1e12
  end
  if edge_rise*1e12 > edge_worst_ps
    let edge_worst_ps = edge_rise*1e12
  end
end
print edge_worst_ps

rusage
* Leave before ngspice runs the .tran card a second time after this block.
quit
.endc

.end

Sample-and-hold transient

.include cells/phase_driver.spice
.include cells/ota_wiring.spice
.include cells/sample_hold.spice
.include benches/next_stage.spice

.param fast=1
.param period={fast > 0.5 ? 24.692n : 868.056n}
.param slot={period/2}
.param frame={6*slot}
.param frames=6
.param common={0.35*vdd}
.param full_scale=0.3

* supplies, references and the OTA bias
Vdd vdd 0 {vdd}
Vcmx vcmx 0 {0.25*vdd}
Vcmo vcmo 0 {common}
Ibias ibias 0 {fast > 0.5 ? 25u : 0.625u}

* clock through 50 Ohm, with breakpoints inside every rising edge
Vclock clock_source 0 pulse(0 {vdd} 0 100p 100p {period/2 - 100p} {period})
Rclock clock_source clk 50
Vguard guard 0 pulse(0 1 30p 40p 40p {period/2} {period})
Rguard guard 0 1meg

* sequencer lines
* The run starts at the rising edge that opens h4, while the sample-and-hold tracks. Each line moves
* 1 ns after its clock edge with 100 ps edges, as the co-simulation bridges do.
Vwindow window_n 0 pulse(0 {vdd} {slot + 1n} 100p 100p {4*slot - 100p} {frame})
Vmask mask 0 pulse(0 {vdd} 1n 100p 100p {2*slot - 100p} {frame})
Vhold hold_line 0 pulse(0 {vdd} {2*slot + 1n} 100p 100p {2*slot - 100p} {frame})
Vrefresh refresh_n 0 0

* gate drivers, the phase driver's own stages
Xclockn clk clkn vdd 0 invert
Xshedge clkn mask window_n shedge vdd 0 retime
Xshbottom shedge shbottom vdd 0 delay_short
Xshtrack shbottom shtrack vdd 0 track_release
Xhold hold_line hold vdd 0 drive
Xshflip hold_line shflip shshort vdd 0 delay_long
Xcmfb1 clkn refresh_n cmfb1 vdd 0 sample_gate
Xcmfb2 clk refresh_n cmfb2 vdd 0 sample_gate

* OA2's output at full scale, a new level in each h3
* The source resistance scales with the bias current and gives OA2's settling time constant of about 1.6 ns
* in the burst range. Levels run +FS, -FS, +FS, -FS, +FS/2 and 0.
Vlevel_p level_p 0 pwl(0 {common + full_scale/2}
+ {5*slot} {common + full_scale/2} {5*slot + 100p} {common - full_scale/2}
+ {11*slot} {common - full_scale/2} {11*slot + 100p} {common + full_scale/2}
+ {17*slot} {common + full_scale/2} {17*slot + 100p} {common - full_scale/2}
+ {23*slot} {common - full_scale/2} {23*slot + 100p} {common + full_scale/4}
+ {29*slot} {common + full_scale/4} {29*slot + 100p} {common})
Vlevel_n level_n 0 pwl(0 {common - full_scale/2}
+ {5*slot} {common - full_scale/2} {5*slot + 100p} {common + full_scale/2}
+ {11*slot} {common + full_scale/2} {11*slot + 100p} {common - full_scale/2}
+ {17*slot} {common - full_scale/2} {17*slot + 100p} {common + full_scale/2}
+ {23*slot} {common + full_scale/2} {23*slot + 100p} {common - full_scale/4}
+ {29*slot} {common - full_scale/4} {29*slot + 100p} {common})
Rsource_p level_p inp {fast > 0.5 ? 1k : 32k}
Rsource_n level_n inn {fast > 0.5 ? 1k : 32k}
Csource_p inp 0 1p
Csource_n inn 0 1p

Xsh inp inn outp outn ibias vcmo vcmx cmfb1 cmfb2 shtrack shbottom shflip shshort vdd 0 sample_hold

* next stage, sampling on its bottom plates at the fall of hold
Xnext outp outn hold loadp loadn bottomp bottomn vcmo next_stage period={period}

* set the charge-defined CMFB node at DC only, through a huge inductor
Bsteer steer 0 v=v(xsh.xamp.nbias) + 10*(0.5*(v(outp) + v(outn)) - v(vcmo))
Lsteer steer xsh.xamp.vcmfb 1e9

* excursion of the outputs from their common mode, distance of the summing nodes and boost gates from the
* nearer rail, and the sample as the next stage holds it
Boutput_swing output_swing 0 v=max(abs(v(outp) - v(vcmo)), abs(v(outn) - v(vcmo)))
Bsumming_room summing_room 0 v=min(min(v(xsh.sum_p), vdd - v(xsh.sum_p)), min(v(xsh.sum_n), vdd - v(xsh.sum_n)))
Bboost_room boost_room 0 v=min(min(v(xsh.xamp.gcp), vdd - v(xsh.xamp.gcp)), min(v(xsh.xamp.gcn), vdd - v(xsh.xamp.gcn)))
Binput input 0 v=v(inp) - v(inn)
Bheld held 0 v=v(loadp) - v(bottomp) - v(loadn) + v(bottomn)

.csparam supply={vdd}
.csparam slot={slot}
.csparam frames={frames}
.tran {slot/20} {frames*frame}

.control
save output_swing summing_room boost_room input held hold shbottom shflip
echo running $&frames frames
run
rusage

* Take the worst of each group in every phase
* Slot j of the run is phase h((j + 4) mod 6). Points outside the phase are moved away by a whole supply.
let count = floor(time/slot + 4)
let phase_of = count - 6*floor(count/6)
let phase = 0
while phase < 6
  let outside = supply*(abs(phase_of - phase) gt 0.5)
  let output_mv = vecmax(v(output_swing) - outside)*1e3
  let summing_mv = vecmin(v(summing_room) + outside)*1e3
  let boost_mv = vecmin(v(boost_room) + outside)*1e3
  echo "output_swing_h{$&phase}_mv = $&output_mv"
  echo "summing_room_h{$&phase}_mv = $&summing_mv"
  echo "boost_room_h{$&phase}_mv = $&boost_mv"
  let phase = phase + 1
end
let output_mv = vecmax(v(output_swing))*1e3
let summing_mv = vecmin(v(summing_room))*1e3
let boost_mv = vecmin(v(boost_room))*1e3
echo "output_swing_mv = $&output_mv"
echo "summing_room_mv = $&summing_mv"
echo "boost_room_mv = $&boost_mv"

* Take the outputs' worst while the flip is open
* Each stretch starts 2 ns after the flip opens, once the short has pulled the held sample down.
let mid = supply/2
let stop_time = time[length(time) - 1]
meas tran flip_closes when v(shflip)=$&mid rise=1
meas tran stretch max output_swing from=0 to=$&flip_closes
let open_worst = stretch
let k = 1
while k <= frames
  meas tran flip_opens when v(shflip)=$&mid fall=$&k
  let start = flip_opens + 2n
  let stop = stop_time
  if k < frames
    let next = k + 1
    meas tran flip_closes when v(shflip)=$&mid rise=$&next
    let stop = flip_closes
  end
  meas tran stretch max output_swing from=$&start to=$&stop
  if stretch > open_worst
    let open_worst = stretch
  end
  let k = k + 1
end
let output_mv = open_worst*1e3
echo "output_swing_open_mv = $&output_mv"

* Compare each held sample with the input at its sampling instant
* The next stage's sample is the voltage across its capacitors, read 2 ns after the fall of hold.
let error_worst = 0
let k = 1
while k <= frames
  meas tran sampled when v(shbottom)=$&mid fall=$&k
  meas tran released when v(hold)=$&mid fall=$&k
  let read = released + 2n
  meas tran input_k find input at=$&sampled
  meas tran held_k find held at=$&read
  let input_mv = input_k*1e3
  let error_mv = (held_k - input_k)*1e3
  echo "sample $&k: input $&input_mv mV, error $&error_mv mV"
  if abs(error_mv) > error_worst
    let error_worst = abs(error_mv)
  end
  let k = k + 1
end
echo "sample_error_mv = $&error_worst"
* Leave before ngspice runs the .tran card a second time after this block.
quit
.endc
.end

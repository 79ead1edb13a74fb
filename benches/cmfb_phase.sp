Common-mode phase gap

.include cells/phase_driver.spice
.include cells/ota.spice

.param period=24.692n

* Apply supply, references and master clock through 50 Ohm
Vsupply vdd 0 {vdd}
Vcmx vcmx 0 {0.25*vdd}
Vcmo vcmo 0 {0.35*vdd}
Vclock clock_source 0 PULSE(0 {vdd} 2n 100p 100p {period/2-100p} {period})
Rclock clock_source clk 50

* Hold en high and every sequencer bit idle except the two common-mode windows
Vidle idle 0 {vdd}
Vlow low 0 0
Xdriver vdd 0 clk idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle idle
+ idle idle idle idle idle idle idle idle idle low
+ idle idle low idle idle low low idle idle idle
+ idle low low bottom1a top1a bottom2a top2a bottom2b top2b bottom3a
+ top3a bottom3b top3b bottom4a top4a bottom4b top4b bottom5a top5a bottom5b
+ top5b bottom5c top5c bottom6a top6a bottom6b top6b bottom6c top6c dump_single
+ dump_pair_a dump_pair_b dump_triple_a dump_triple_b dump_triple_c ybottoma ytopa ydumpa ybottomb ytopb
+ ydumpb abottom atop adump cbottom ctop cdump shbottom shtrack shshort shflip
+ hold damp damplate clear reset1 reset2 cmfb1 cmfb2 phase_driver

* Load both phases with the three OTAs, each in a closed loop
* OA1 runs at 20 uA, OA2 and the sample-and-hold at 25 uA.
.subckt load vdd vss vcmx vcmo cmfb1 cmfb2 current=20u
Bbias ib vss i={current}
Xota inp inn outp outn ib vcmo cmfb1 cmfb2 vdd vss ota
Cfp outp inn 1.5p
Cfn outn inp 1.5p
Csp inn vcmx 0.56p
Csn inp vcmx 0.56p
Rdp outp inn 100meg
Rdn outn inp 100meg
.ends load
Xload1 vdd 0 vcmx vcmo cmfb1 cmfb2 load
Xload2 vdd 0 vcmx vcmo cmfb1 cmfb2 load current=25u
Xload3 vdd 0 vcmx vcmo cmfb1 cmfb2 load current=25u

* start the OTAs near their operating point, as the other OTA benches do
.nodeset v(xload1.outp)={0.35*vdd} v(xload1.outn)={0.35*vdd} v(xload1.inp)={0.25*vdd} v(xload1.inn)={0.25*vdd}
+ v(xload1.xota.gcp)={0.37*vdd} v(xload1.xota.gcn)={0.37*vdd} v(xload1.xota.fp)=0.14 v(xload1.xota.fn)=0.14 v(xload1.xota.vcmfb)={0.25*vdd}
.nodeset v(xload2.outp)={0.35*vdd} v(xload2.outn)={0.35*vdd} v(xload2.inp)={0.25*vdd} v(xload2.inn)={0.25*vdd}
+ v(xload2.xota.gcp)={0.37*vdd} v(xload2.xota.gcn)={0.37*vdd} v(xload2.xota.fp)=0.14 v(xload2.xota.fn)=0.14 v(xload2.xota.vcmfb)={0.25*vdd}
.nodeset v(xload3.outp)={0.35*vdd} v(xload3.outn)={0.35*vdd} v(xload3.inp)={0.25*vdd} v(xload3.inn)={0.25*vdd}
+ v(xload3.xota.gcp)={0.37*vdd} v(xload3.xota.gcn)={0.37*vdd} v(xload3.xota.fp)=0.14 v(xload3.xota.fn)=0.14 v(xload3.xota.vcmfb)={0.25*vdd}

.options method=gear reltol=1e-4
.tran 5p {2n+3*period}

.control
save vdd clk cmfb1 cmfb2 xload1.xota.cmfb2_slow
echo running three master periods
run
let vdd_value = v(vdd)[0]
let half = 0.5*vdd_value
let open_level = 0.4*vdd_value

* Measure the gaps at both clock edges of two periods
* Each time is preset so that a failed measurement gives a negative gap.
foreach edge 2 3
  let fall_two = 1
  let open_two = 1
  let rise_one = 0
  let fall_one = 1
  let rise_two = 0
  meas tran fall_two when v(cmfb2)=$&half fall=$edge
  meas tran open_two when v(xload1.xota.cmfb2_slow)=$&open_level fall=$edge
  meas tran rise_one when v(cmfb1)=$&half rise=$edge
  meas tran fall_one when v(cmfb1)=$&half fall=$edge
  meas tran rise_two when v(cmfb2)=$&half rise=$edge
  let line_gap = min(rise_one - fall_two, rise_two - fall_one)*1e12
  let switch_gap = (rise_one - open_two)*1e12
  echo "edge $edge: driver gap $&line_gap ps, output switch gap $&switch_gap ps"
  let line_gap_{$edge} = line_gap
  let switch_gap_{$edge} = switch_gap
end

* Report the least gap of the driver outputs and of the output switches' slowed gate
echo cmfb gaps at half supply, output switch gate at 0.4 vdd
let gap_ps = min(min(line_gap_2, line_gap_3), min(switch_gap_2, switch_gap_3))
print gap_ps
rusage time
.endc
.end

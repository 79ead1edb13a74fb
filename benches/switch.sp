Switch overdrive and on-resistance

.include cells/switch_n.spice

* Set switch sizes
* Input and branch switches use L above 0.5 um because the model vth drops as L grows. At 0.5 um the 2 um input switch reaches only 94 mV of overdrive at the slow corner.
* The narrowest device of each class is probed, because the threshold rises as W shrinks.
.param w_input=0.17u l_input=0.75u
.param w_bottom_plate=0.15u l_bottom_plate=0.13u
.param w_hold=10u l_hold=0.5u
.param w_cmfb_output=0.5u l_cmfb_output=1u
.param w_cmfb_plate=0.3u l_cmfb_plate=0.25u
.param w_summing=0.6u l_summing=0.5u
.param w_branch=12u l_branch=0.6u
.param w_reference=1.2u l_reference=0.5u

* Hold a switch at one signal voltage and drive its gate from sweep
.subckt probe sweep w=1u l=0.5u vsig=0.3
Vsource source 0 {vsig}
Vdrain drain source 10m
Egate gate source sweep 0 1
Xswitch drain source gate 0 switch_n w={w} l={l}
Vratio ratio 0 {w/l}
.ends probe

* Apply supply and gate sweep
Vsupply supply 0 {vdd}
Vsweep sweep 0 0

* Place input and branch probes across 0.35 vdd +/- 0.15 V
Xinput_0 sweep probe w={w_input} l={l_input} vsig={0.35*vdd-0.15}
Xinput_1 sweep probe w={w_input} l={l_input} vsig={0.35*vdd-0.075}
Xinput_2 sweep probe w={w_input} l={l_input} vsig={0.35*vdd}
Xinput_3 sweep probe w={w_input} l={l_input} vsig={0.35*vdd+0.075}
Xinput_4 sweep probe w={w_input} l={l_input} vsig={0.35*vdd+0.15}
Xbranch_0 sweep probe w={w_branch} l={l_branch} vsig={0.35*vdd-0.15}
Xbranch_1 sweep probe w={w_branch} l={l_branch} vsig={0.35*vdd-0.075}
Xbranch_2 sweep probe w={w_branch} l={l_branch} vsig={0.35*vdd}
Xbranch_3 sweep probe w={w_branch} l={l_branch} vsig={0.35*vdd+0.075}
Xbranch_4 sweep probe w={w_branch} l={l_branch} vsig={0.35*vdd+0.15}

* Place sample-and-hold and CMFB output switch probes across the same range
Xhold_0 sweep probe w={w_hold} l={l_hold} vsig={0.35*vdd-0.15}
Xhold_1 sweep probe w={w_hold} l={l_hold} vsig={0.35*vdd-0.075}
Xhold_2 sweep probe w={w_hold} l={l_hold} vsig={0.35*vdd}
Xhold_3 sweep probe w={w_hold} l={l_hold} vsig={0.35*vdd+0.075}
Xhold_4 sweep probe w={w_hold} l={l_hold} vsig={0.35*vdd+0.15}
Xcmfb_output_0 sweep probe w={w_cmfb_output} l={l_cmfb_output} vsig={0.35*vdd-0.15}
Xcmfb_output_1 sweep probe w={w_cmfb_output} l={l_cmfb_output} vsig={0.35*vdd-0.075}
Xcmfb_output_2 sweep probe w={w_cmfb_output} l={l_cmfb_output} vsig={0.35*vdd}
Xcmfb_output_3 sweep probe w={w_cmfb_output} l={l_cmfb_output} vsig={0.35*vdd+0.075}
Xcmfb_output_4 sweep probe w={w_cmfb_output} l={l_cmfb_output} vsig={0.35*vdd+0.15}

* Place common-mode probes
* The CMFB plate switches sit at vcmo, nbias or vcmfb, and vcmfb reaches 0.36 vdd at the slow corner, so they are probed at 0.37 vdd.
Xbottom_plate_0 sweep probe w={w_bottom_plate} l={l_bottom_plate} vsig={0.25*vdd}
Xsumming_0 sweep probe w={w_summing} l={l_summing} vsig={0.25*vdd}
Xreference_0 sweep probe w={w_reference} l={l_reference} vsig={0.35*vdd}
Xcmfb_plate_0 sweep probe w={w_cmfb_plate} l={l_cmfb_plate} vsig={0.37*vdd}

.dc Vsweep 0 1.5 1m

.control
set tags = ( input_0 input_1 input_2 input_3 input_4 branch_0 branch_1 branch_2 branch_3 branch_4 hold_0 hold_1 hold_2 hold_3 hold_4 cmfb_output_0 cmfb_output_1 cmfb_output_2 cmfb_output_3 cmfb_output_4 bottom_plate_0 summing_0 reference_0 cmfb_plate_0 )

* Save drain current, source and size ratio of each probe
save supply
foreach tag $tags
  save v.x{$tag}.vdrain#branch x{$tag}.source x{$tag}.ratio
end

echo sweeping gate-source voltage of every probe
run
let vdd_value = v(supply)[0]

* Find threshold and on-resistance at each probe
* Sentinels stay in place if a measurement fails, so that class fails loudly.
foreach tag $tags
  let current = -i(v.x{$tag}.vdrain)
  let target = 100n*v(x{$tag}.ratio)[0]
  let on_gate = vdd_value - v(x{$tag}.source)[0]
  let vth = 10
  let ion = 1e-15
  meas dc vth when current=$&target
  meas dc ion find current at=$&on_gate
  let od_{$tag} = (on_gate - vth)*1000
  let ron_{$tag} = 10m/ion/1000
end

* Report worst point of each class
echo class input
compose od_list values $&od_input_0 $&od_input_1 $&od_input_2 $&od_input_3 $&od_input_4
compose ron_list values $&ron_input_0 $&ron_input_1 $&ron_input_2 $&ron_input_3 $&ron_input_4
let overdrive_mv = vecmin(od_list)
let ron_kohm = vecmax(ron_list)
let tau_ns = 2*ron_kohm*85e-3
print overdrive_mv ron_kohm tau_ns

echo class bottom_plate
let overdrive_mv = od_bottom_plate_0
let ron_kohm = ron_bottom_plate_0
let tau_ns = 2*ron_kohm*85e-3
print overdrive_mv ron_kohm tau_ns

echo class summing
let overdrive_mv = od_summing_0
let ron_kohm = ron_summing_0
let tau_ns = 2*ron_kohm*85e-3
print overdrive_mv ron_kohm tau_ns

echo class branch
compose od_list values $&od_branch_0 $&od_branch_1 $&od_branch_2 $&od_branch_3 $&od_branch_4
compose ron_list values $&ron_branch_0 $&ron_branch_1 $&ron_branch_2 $&ron_branch_3 $&ron_branch_4
let overdrive_mv = vecmin(od_list)
let ron_kohm = vecmax(ron_list)
let tau_ns = 2*ron_kohm*0.65
print overdrive_mv ron_kohm tau_ns

echo class hold
compose od_list values $&od_hold_0 $&od_hold_1 $&od_hold_2 $&od_hold_3 $&od_hold_4
compose ron_list values $&ron_hold_0 $&ron_hold_1 $&ron_hold_2 $&ron_hold_3 $&ron_hold_4
let overdrive_mv = vecmin(od_list)
let ron_kohm = vecmax(ron_list)
let tau_ns = ron_kohm*0.6
print overdrive_mv ron_kohm tau_ns

echo class cmfb_output
compose od_list values $&od_cmfb_output_0 $&od_cmfb_output_1 $&od_cmfb_output_2 $&od_cmfb_output_3 $&od_cmfb_output_4
compose ron_list values $&ron_cmfb_output_0 $&ron_cmfb_output_1 $&ron_cmfb_output_2 $&ron_cmfb_output_3 $&ron_cmfb_output_4
let overdrive_mv = vecmin(od_list)
let ron_kohm = vecmax(ron_list)
let tau_ns = ron_kohm*0.05
print overdrive_mv ron_kohm tau_ns

echo class cmfb_plate
let overdrive_mv = od_cmfb_plate_0
let ron_kohm = ron_cmfb_plate_0
let tau_ns = ron_kohm*0.05
print overdrive_mv ron_kohm tau_ns

echo class reference
let overdrive_mv = od_reference_0
let ron_kohm = ron_reference_0
let tau_ns = ron_kohm*0.65
print overdrive_mv ron_kohm tau_ns

rusage
.endc

.end

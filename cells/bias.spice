* Decimator bias cell

.subckt bias ibias fast en ib1 ib2 ib3 vcmo vcmx vdd vss

* Decode enable and range
xsleep_n sleep en vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xsleep_p sleep en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xmonitor_n monitor fast vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmonitor_p monitor fast vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xburst_off_p1 burst_off fast vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xburst_off_p2 burst_off en vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xburst_off_n1 burst_off fast nand_stack vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xburst_off_n2 nand_stack en vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u
xburst_on_n burst_on burst_off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xburst_on_p burst_on burst_off vdd vdd sg13_lv_pmos w=0.6u l=0.13u as=0.174p ad=0.174p ps=1.78u pd=1.78u

* Build the reference diode
* The drop across the resistor (about 0.2 V) sets the cascode gates just above
* the mirror gates, so every mirror drain sits near 0.23 V and the pins keep
* their current down to 0.35 V.
xcascode_drop ibias gate_bias vss rppd w=1u l=15u b=4
xref_cascode gate_bias ibias ref_mid vss sg13_lv_nmos w=8u l=0.5u ng=16 as=1.62p ad=1.52p ps=15.48u pd=14.08u
* Mirror fingers are 0.3u/2u. At this density gate_bias stays near 0.3 V even
* at 105 C, which keeps the reference cascode out of triode and the idle
* mirrors well below their on current.
xref_mirror ref_mid gate_bias vss vss sg13_lv_nmos w=4.8u l=2u ng=16 as=0.972p ad=0.912p ps=11.88u pd=10.88u

* Steer gates to the selected range
xburst_gate_pass_n gate_bias burst_on burst_gate vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xburst_gate_pass_p gate_bias burst_off burst_gate vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xburst_gate_park burst_gate burst_off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xburst_cascode_pass_n ibias burst_on burst_cascode vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xburst_cascode_pass_p ibias burst_off burst_cascode vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xburst_cascode_park burst_cascode burst_off vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xmonitor_gate_pass_n gate_bias monitor monitor_gate vss sg13_lv_nmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmonitor_gate_pass_p gate_bias fast monitor_gate vdd sg13_lv_pmos w=0.5u l=0.13u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xmonitor_gate_park monitor_gate fast vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* Clamp the reference in power-down
* These take the 10 uA of ibias to vss while en is low.
xibias_off ibias sleep vss vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u
xgate_off gate_bias sleep vss vss sg13_lv_nmos w=1u l=0.5u as=0.29p ad=0.29p ps=2.58u pd=2.58u

* Mirror into the OTA pins
* Burst stacks are 32 fingers and monitoring stacks one finger of the same
* size, so the 32:1 ratio holds at any pin voltage. An idle stack has its
* mirror drain lifted to vdd, which reverse biases its cascode. Without the
* lift an idle burst stack adds about 17 % to the monitoring current at the
* fast corner.
* OA2 and the sample-and-hold get 40 burst fingers (25 uA, 40:1), because
* their summing-node and output wiring held OA2's slew at 52 V/us with 20 uA.
* OA1 keeps 32, since the drawn integrator is verified at 20 uA.
xout1_burst_cascode ib1 burst_cascode out1_burst_mid vss sg13_lv_nmos w=16u l=0.5u ng=32 as=3.14p ad=3.04p ps=29.56u pd=28.16u
xout1_burst_mirror out1_burst_mid burst_gate vss vss sg13_lv_nmos w=9.6u l=2u ng=32 as=1.884p ad=1.824p ps=22.76u pd=21.76u
xout1_burst_lift out1_burst_mid burst_on vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xout1_monitor_cascode ib1 ibias out1_monitor_mid vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xout1_monitor_mirror out1_monitor_mid monitor_gate vss vss sg13_lv_nmos w=0.3u l=2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xout1_monitor_lift out1_monitor_mid en vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u

xout2_burst_cascode ib2 burst_cascode out2_burst_mid vss sg13_lv_nmos w=20u l=0.5u ng=40 as=3.9p ad=3.8p ps=36.6u pd=35.2u
xout2_burst_mirror out2_burst_mid burst_gate vss vss sg13_lv_nmos w=12u l=2u ng=40 as=2.34p ad=2.28p ps=28.2u pd=27.2u
xout2_burst_lift out2_burst_mid burst_on vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xout2_monitor_cascode ib2 ibias out2_monitor_mid vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xout2_monitor_mirror out2_monitor_mid monitor_gate vss vss sg13_lv_nmos w=0.3u l=2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xout2_monitor_lift out2_monitor_mid en vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u

xout3_burst_cascode ib3 burst_cascode out3_burst_mid vss sg13_lv_nmos w=20u l=0.5u ng=40 as=3.9p ad=3.8p ps=36.6u pd=35.2u
xout3_burst_mirror out3_burst_mid burst_gate vss vss sg13_lv_nmos w=12u l=2u ng=40 as=2.34p ad=2.28p ps=28.2u pd=27.2u
xout3_burst_lift out3_burst_mid burst_on vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xout3_monitor_cascode ib3 ibias out3_monitor_mid vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xout3_monitor_mirror out3_monitor_mid monitor_gate vss vss sg13_lv_nmos w=0.3u l=2u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xout3_monitor_lift out3_monitor_mid en vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* Turn the OTAs off in power-down
* Each pin is pulled to vdd, which leaves every PMOS of its OTA at zero gate drive.
* L of 1 um keeps the off-state leak near 0.2 nA at the fast corner, against 0.625 uA in the monitoring range.
xout1_off ib1 en vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xout2_off ib2 en vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xout3_off ib3 en vdd vdd sg13_lv_pmos w=0.5u l=1u as=0.145p ad=0.145p ps=1.58u pd=1.58u

* Mirror the buffer bias
* Eight burst fingers give 5 uA. The monitoring finger is six times as long, not four, because
* four measured about 22:1. Six gives 26:1 to 37:1 over the corners.
xfollow_burst_cascode follow_bias burst_cascode follow_burst_mid vss sg13_lv_nmos w=4u l=0.5u ng=8 as=0.86p ad=0.76p ps=8.44u pd=7.04u
xfollow_burst_mirror follow_burst_mid burst_gate vss vss sg13_lv_nmos w=2.4u l=2u ng=8 as=0.516p ad=0.456p ps=6.44u pd=5.44u
xfollow_burst_lift follow_burst_mid burst_on vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xfollow_monitor_cascode follow_bias ibias follow_monitor_mid vss sg13_lv_nmos w=0.5u l=0.5u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xfollow_monitor_mirror follow_monitor_mid monitor_gate vss vss sg13_lv_nmos w=0.3u l=12u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xfollow_monitor_lift follow_monitor_mid en vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xfollow_diode follow_bias follow_bias vdd vdd sg13_lv_pmos w=2u l=1u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xfollow_off follow_bias en vdd vdd sg13_lv_pmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u

* Divide vdd for vcmo (0.35 vdd)
* The rhigh divider runs whenever en is high. The rppd divider is added in the
* burst range, so the set point follows en within a few reset periods.
xvcmo_monitor_switch vcmo_monitor_top sleep vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xvcmo_monitor_upper vcmo_monitor_top vcmo_set vss rhigh w=0.5u l=13.9u b=19
xvcmo_monitor_lower vcmo_set vss vss rhigh w=0.5u l=7.2u b=19
xvcmo_burst_switch vcmo_burst_top burst_off vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xvcmo_burst_upper vcmo_burst_top vcmo_set vss rppd w=0.5u l=19.6u b=9
xvcmo_burst_lower vcmo_set vcmo_burst_bottom vss rppd w=0.5u l=10.23u b=9
xvcmo_burst_return vcmo_burst_bottom burst_on vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
* 1 pF holds the set point against the kick of the buffer's input gate.
xvcmo_set_filter vcmo_set vss cap_cmim w=25.7u l=25.7u

* Divide vdd for vcmx (0.25 vdd)
xvcmx_monitor_switch vcmx_monitor_top sleep vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xvcmx_monitor_upper vcmx_monitor_top vcmx_set vss rhigh w=0.5u l=19.6u b=19
xvcmx_monitor_lower vcmx_set vss vss rhigh w=0.5u l=6.1u b=19
xvcmx_burst_switch vcmx_burst_top burst_off vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xvcmx_burst_upper vcmx_burst_top vcmx_set vss rppd w=0.5u l=27.5u b=9
xvcmx_burst_lower vcmx_set vcmx_burst_bottom vss rppd w=0.5u l=8.68u b=9
xvcmx_burst_return vcmx_burst_bottom burst_on vss vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xvcmx_set_filter vcmx_set vss cap_cmim w=25.7u l=25.7u

* Buffer vcmo
* A PMOS pair, because 0.35 vdd is too low for an NMOS pair and its tail. The
* decoupling capacitor is the dominant pole and takes each dump before the loop can.
xvcmo_tail vcmo_common follow_bias vdd vdd sg13_lv_pmos w=8u l=1u ng=4 as=1.92p ad=1.52p ps=13.92u pd=9.52u $ 20 uA burst, 0.63 uA monitoring
xvcmo_input_set vcmo_fold vcmo_set vcmo_common vdd sg13_lv_pmos w=32u l=1u ng=4 as=7.68p ad=6.08p ps=49.92u pd=33.52u
xvcmo_input_out vcmo vcmo vcmo_common vdd sg13_lv_pmos w=32u l=1u ng=4 as=7.68p ad=6.08p ps=49.92u pd=33.52u
* The load is narrow in the monitoring range and widened for the burst range, so
* the diode side sits near the output in both and the mirror adds little offset.
xvcmo_load_diode vcmo_fold vcmo_fold vss vss sg13_lv_nmos w=0.5u l=4u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xvcmo_load_out vcmo vcmo_fold vss vss sg13_lv_nmos w=0.5u l=4u as=0.145p ad=0.145p ps=1.58u pd=1.58u
xvcmo_burst_diode vcmo_fold_burst vcmo_fold vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.16p ad=0.76p ps=9.16u pd=4.76u
xvcmo_burst_diode_switch vcmo_fold burst_on vcmo_fold_burst vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xvcmo_burst_out vcmo_out_burst vcmo_fold vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.16p ad=0.76p ps=9.16u pd=4.76u
xvcmo_burst_out_switch vcmo burst_on vcmo_out_burst vss sg13_lv_nmos w=2u l=0.13u as=0.58p ad=0.58p ps=4.58u pd=4.58u
xvcmo_off vcmo sleep vss vss sg13_lv_nmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xvcmo_decouple vcmo vss cap_cmim w=44.7u l=44.7u $ 3 pF

* Buffer vcmx
* Twice the current and capacitance of the vcmo buffer, because the coupling branches
* and the sample-and-hold move up to 200 fC through vcmx at a clock edge.
xvcmx_tail vcmx_common follow_bias vdd vdd sg13_lv_pmos w=16u l=1u ng=8 as=3.44p ad=3.04p ps=23.44u pd=19.04u $ 40 uA burst, 1.3 uA monitoring
xvcmx_input_set vcmx_fold vcmx_set vcmx_common vdd sg13_lv_pmos w=64u l=1u ng=8 as=13.76p ad=12.16p ps=83.44u pd=67.04u
xvcmx_input_out vcmx vcmx vcmx_common vdd sg13_lv_pmos w=64u l=1u ng=8 as=13.76p ad=12.16p ps=83.44u pd=67.04u
xvcmx_load_diode vcmx_fold vcmx_fold vss vss sg13_lv_nmos w=1.5u l=4u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xvcmx_load_out vcmx vcmx_fold vss vss sg13_lv_nmos w=1.5u l=4u as=0.435p ad=0.435p ps=3.58u pd=3.58u
xvcmx_burst_diode vcmx_fold_burst vcmx_fold vss vss sg13_lv_nmos w=8u l=2u ng=4 as=1.92p ad=1.52p ps=13.92u pd=9.52u
xvcmx_burst_diode_switch vcmx_fold burst_on vcmx_fold_burst vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xvcmx_burst_out vcmx_out_burst vcmx_fold vss vss sg13_lv_nmos w=8u l=2u ng=4 as=1.92p ad=1.52p ps=13.92u pd=9.52u
xvcmx_burst_out_switch vcmx burst_on vcmx_out_burst vss sg13_lv_nmos w=4u l=0.13u as=1.16p ad=1.16p ps=8.58u pd=8.58u
xvcmx_off vcmx sleep vss vss sg13_lv_nmos w=0.3u l=1u as=0.087p ad=0.087p ps=1.18u pd=1.18u
xvcmx_decouple vcmx vss cap_cmim w=63.2u l=63.2u $ 6 pF, so a 150 fC dump moves vcmx by about 25 mV

.ends bias

* Folded-cascode OTA
.subckt ota inp inn outp outn ibias vcmo cmfb1 cmfb2 vdd vss

* bias diode and PMOS current sources
Xmp_diode ibias ibias vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=3.84p ad=3.04p ps=25.92u pd=17.52u
Xmp_tail tail ibias vdd vdd sg13_lv_pmos w=128u l=1u ng=32 as=25.12p ad=24.32p ps=148.6u pd=140.2u
Xmp_top_p cp ibias vdd vdd sg13_lv_pmos w=52u l=1u ng=13 as=10.28p ad=10.28p ps=61.14u pd=61.14u $ 65 uA per side sets the slew rate
Xmp_top_n cn ibias vdd vdd sg13_lv_pmos w=52u l=1u ng=13 as=10.28p ad=10.28p ps=61.14u pd=61.14u
Xmp_nbias rep ibias vdd vdd sg13_lv_pmos w=12u l=1u ng=3 as=2.68p ad=2.68p ps=17.34u pd=17.34u $ 0.75 ibias, the sinks' density in the replica
Xmp_ncas ncas ibias vdd vdd sg13_lv_pmos w=1u l=1u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ 1.25 uA keeps the target pair near weak inversion

* input pair
Xmp_inp fn inp tail tail sg13_lv_pmos w=100u l=0.5u ng=10 as=21p ad=19p ps=124.2u pd=103.8u $ 50 um2 for 1 mV offset sigma
Xmp_inn fp inn tail tail sg13_lv_pmos w=100u l=0.5u ng=10 as=21p ad=19p ps=124.2u pd=103.8u

* PMOS cascodes
Xmp_cas_p outp pcas cp vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=3.84p ad=3.04p ps=25.92u pd=17.52u
Xmp_cas_n outn pcas cn vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=3.84p ad=3.04p ps=25.92u pd=17.52u

* NMOS cascodes
Xmn_cas_p outp gcp fp vss sg13_lv_nmos w=120u l=0.3u ng=12 as=24.8p ad=22.8p ps=145u pd=124.6u $ low density, vdss near its floor at full swing
Xmn_cas_n outn gcn fn vss sg13_lv_nmos w=120u l=0.3u ng=12 as=24.8p ad=22.8p ps=145u pd=124.6u

* gain boost of the NMOS cascodes
* The boost pairs have their wells on vdd, so body effect lifts their sources above the cascode gates.
* Their offset moves the fold nodes apart, and the sinks near their vdss turn that into input offset, so the pair
* and the mirror are larger than their gain needs. The longer mirror slows the boost, which the 50 % larger tail
* current makes up for in the step settling.
Xmp_bt_p btp ibias vdd vdd sg13_lv_pmos w=6u l=1u ng=2 as=1.74p ad=1.14p ps=13.16u pd=6.76u $ 0.375 ibias
Xmp_bs_p gcp fp btp vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
Xmp_br_p bdp ync btp vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
Xmn_bd_p bdp bdp vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ W/L of 0.5 lowers its share of the offset
Xmn_bm_p gcp bdp vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xmp_bt_n btn ibias vdd vdd sg13_lv_pmos w=6u l=1u ng=2 as=1.74p ad=1.14p ps=13.16u pd=6.76u
Xmp_bs_n gcn fn btn vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
Xmp_br_n bdn ync btn vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u
Xmn_bd_n bdn bdn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xmn_bm_n gcn bdn vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* NMOS sinks, a fixed third and a common-mode controlled two thirds
* L = 0.5 um has a higher threshold than longer channels, so the sinks can be wide for a low vdss in the burst
* range and still need a positive gate voltage at 105 C in the monitoring range. At 195 um a side the sinks'
* share of the offset falls by a tenth, and vcmfb still sits about 20 mV above ground there. Wider sinks take
* it to zero.
Xmn_fix_p fp nbias vss vss sg13_lv_nmos w=65u l=0.5u ng=13 as=12.85p ad=12.85p ps=75.14u pd=75.14u
Xmn_fix_n fn nbias vss vss sg13_lv_nmos w=65u l=0.5u ng=13 as=12.85p ad=12.85p ps=75.14u pd=75.14u
Xmn_ctl_p fp vcmfb vss vss sg13_lv_nmos w=130u l=0.5u ng=26 as=25.7p ad=24.7p ps=150.3u pd=139.9u
Xmn_ctl_n fn vcmfb vss vss sg13_lv_nmos w=130u l=0.5u ng=26 as=25.7p ad=24.7p ps=150.3u pd=139.9u

* sink bias, replica held at the fold-node target
* A small amplifier sets nbias so that the replica carries its current with its drain at ync, as the sinks do.
* A plain diode replica runs with its drain at nbias, only 25 to 50 mV in the monitoring range at 105 C, and
* left the output common mode 26 mV low there.
Xmn_rep_sink rep nbias vss vss sg13_lv_nmos w=20u l=0.5u ng=4 as=4.8p ad=3.8p ps=31.92u pd=21.52u $ same finger as the sinks
Xmp_rep_tail rep_tail ibias vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xmp_rep_in rep_diode rep rep_tail vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xmp_rep_ref nbias ync rep_tail vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xmn_rep_diode rep_diode rep_diode vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xmn_rep_mirror nbias rep_diode vss vss sg13_lv_nmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
Xcc_rep rep nbias cap_cmim w=10u l=10u $ Miller capacitor, 76 deg or more in the replica loop

* fold-node target for the gain boost
* Self-cascode of two 0.13 um devices, whose high threshold keeps them out of leakage at 105 C with 39 nA.
* ync reads about 0.13 V in the monitoring range and 0.15 V in the burst range.
Xmn_nc_diode ncas ncas ync vss sg13_lv_nmos w=15.5u l=0.13u ng=1 as=4.495p ad=4.495p ps=31.58u pd=31.58u $ about 13 times nc_drop, balances cascode and sink margins
Xmn_nc_drop ync ncas vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u

* PMOS cascode bias
Xmn_pc_sink pcas nbias vss vss sg13_lv_nmos w=6.6u l=0.5u ng=1 as=1.914p ad=1.914p ps=13.78u pd=13.78u $ 6.6 uA lifts the top-source drain in the monitoring range
Xmp_pc_diode pcas pcas ypc vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
Xmp_pc_drop ypc pcas vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u $ sets the top-source drain voltage

* switched-capacitor common-mode feedback
Xcc_p vcmfb outp cap_cmim w=8u l=8u
Xcc_n vcmfb outn cap_cmim w=8u l=8u
Xcs_p sp_top sp_bot cap_cmim w=5.8u l=5.8u
Xcs_n sn_top sn_bot cap_cmim w=5.8u l=5.8u
* Keep the output switches 1 um long, because at 0.13 um their threshold leaves no overdrive at vcmo + 0.15 V
* in the cold. The plate-side switches see at most 0.37 vdd (vcmfb at the slow corner) and stay short to keep
* their charge and their leakage off vcmfb.
Xmn_s1_ref_p sp_top cmfb1 nbias vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xmn_s1_ref_n sn_top cmfb1 nbias vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xmn_s1_cm_p sp_bot cmfb1 vcmo vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xmn_s1_cm_n sn_bot cmfb1 vcmo vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xmn_s2_fb_p sp_top cmfb2 vcmfb vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
Xmn_s2_fb_n sn_top cmfb2 vcmfb vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
* Slow the output switches' gate so that they open after s2_fb and their channel charge leaves through the outputs.
* Without it their charge reached vcmfb and moved the output common mode by 11 mV at tt.
Xr_out_gate cmfb2 cmfb2_slow vss rhigh w=0.5u l=9u b=0 $ about 25 kOhm
Xmn_s2_out_p sp_bot cmfb2_slow outp vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
Xmn_s2_out_n sn_bot cmfb2_slow outn vss sg13_lv_nmos w=0.5u l=1u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* minimum output load
Xcx_p outp vss cap_cmim w=16u l=16u $ about 0.39 pF, hold-phase phase margin
Xcx_n outn vss cap_cmim w=16u l=16u
.ends ota

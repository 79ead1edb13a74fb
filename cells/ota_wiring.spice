* OTA wiring estimate

* Each net carries its whole capacitance from the extraction of the drawn OA1 (build/extracted, capacitance
* only), lumped to vss and made symmetric. The drawn OA1 carries its own wiring, so this goes only on the
* OTAs that stay schematic. It connects by hierarchical node names, because the OTA schematic is also the
* drawn integrator's LVS source, where a plain capacitor would count as a device.
.subckt ota_wiring fp fn gcp gcn cp cn tail nbias vcmfb rep ync pcas ncas
+ sp_top sn_top sp_bot sn_bot bdp bdn btp btn cmfb2_slow vss

* fold nodes and cascode gates
Cwire_fp fp vss 78f
Cwire_fn fn vss 78f
Cwire_gcp gcp vss 27f
Cwire_gcn gcn vss 27f
Cwire_cp cp vss 11f
Cwire_cn cn vss 11f
Cwire_tail tail vss 54f

* sink bias and common-mode control
Cwire_nbias nbias vss 99f
Cwire_vcmfb vcmfb vss 83f
Cwire_rep rep vss 57f
Cwire_ync ync vss 33f
Cwire_pcas pcas vss 31f
Cwire_ncas ncas vss 12f

* common-mode feedback plates
Cwire_sp_top sp_top vss 25f
Cwire_sn_top sn_top vss 25f
Cwire_sp_bot sp_bot vss 22f
Cwire_sn_bot sn_bot vss 22f
Cwire_cmfb2_slow cmfb2_slow vss 10f

* gain-boost loops
Cwire_bdp bdp vss 14f
Cwire_bdn bdn vss 14f
Cwire_btp btp vss 6f
Cwire_btn btn vss 6f
.ends ota_wiring

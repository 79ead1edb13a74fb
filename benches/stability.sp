OTA loop gain in each phase network
.include cells/ota.spice
.include cells/ota_wiring.spice

.param vcmx={0.25*vdd} vcmo_v={0.35*vdd}

* wiring per side: the integrator's own trunk and the top-level bus, each as extracted in the drawn
* integrator D (about 170 fF a summing node and 200 fF an output in the differential half-circuit)
.param sum_wire=340f out_wire=400f

* supplies and references
Vdd vdd 0 {vdd}
Vss vss 0 0
Vcmx vcmx 0 {vcmx}
Vcmo vcmo 0 {vcmo_v}
Vcmfb1 c1 0 0
Vcmfb2 c2 0 {vdd}

* OTA bias currents, one a bias pin
* OA1 keeps 20 uA in the burst range, and OA2 and the sample-and-hold run at 25 uA.
Vib1 ib1 0 20u
Vib2 ib2 0 25u
Vib3 ib3 0 25u

* injection controls
Vdmv dmv 0 dc 0 ac 0
Vcmv cmv 0 dc 0 ac 0
Vdmi dmi 0 dc 0 ac 0
Vcmi cmi 0 dc 0 ac 0
Vnode node 0 dc 0 ac 0

* OTA broken at its outputs inside one switched-capacitor network
.subckt loopcase vdd vss vcmx vcmo c1 c2 ibset dmv cmv dmi cmi node cf=1.5p csum=20f cload=50f
Bib ib vss i=v(ibset)
Xota inp inn ap an ib vcmo c1 c2 vdd vss ota
Xwiring xota.fp xota.fn xota.gcp xota.gcn xota.cp xota.cn xota.tail xota.nbias xota.vcmfb xota.rep xota.ync
+ xota.pcas xota.ncas xota.sp_top xota.sn_top xota.sp_bot xota.sn_bot xota.bdp xota.bdn xota.btp xota.btn
+ xota.cmfb2_slow vss ota_wiring

* series voltage and shunt current injection on both outputs
Bvp bp mp v=0.5*v(dmv)+v(cmv)
Vmp mp ap 0
Bvn bn mn v=-0.5*v(dmv)+v(cmv)
Vmn mn an 0
Bip vss bp i=0.5*v(dmi)+v(cmi)
Bin vss bn i=-0.5*v(dmi)+v(cmi)

* feedback, summing-node and load capacitors
Cfp bp inn {cf}
Cfn bn inp {cf}
Csp inn vcmx {csum}
Csn inp vcmx {csum}
Clp bp vcmx {cload}
Cln bn vcmx {cload}

* summing nodes have no DC path in the real circuit
Rdp bp dp 100meg
Vdp inn dp {vcmx-vcmo_v}
Rdn bn dn 100meg
Vdn inp dn {vcmx-vcmo_v}

* set the charge-defined CMFB node at DC only, through a huge inductor
Bsv sv vss v=v(xota.nbias)+10*(0.5*(v(ap)+v(an))-v(vcmo))
Lsv sv xota.vcmfb 1e9
Bnode vss xota.vcmfb i=v(node)
.ends loopcase

* networks per use and phase
* The sample-and-hold's summing nodes carry its own smaller trunk and its outputs the output bus.
Xoa1_int vdd vss vcmx vcmo c1 c2 ib1 dmv cmv dmi cmi node loopcase cf=1.5p csum={0.56p + sum_wire} cload={0.69p + out_wire}
Xoa1_hold vdd vss vcmx vcmo c1 c2 ib1 dmv cmv dmi cmi node loopcase cf=1.5p csum={sum_wire} cload={out_wire}
Xoa2_int vdd vss vcmx vcmo c1 c2 ib2 dmv cmv dmi cmi node loopcase cf=2.13p csum={0.67p + sum_wire} cload={0.92p + out_wire}
Xoa2_hold vdd vss vcmx vcmo c1 c2 ib2 dmv cmv dmi cmi node loopcase cf=1.5p csum={sum_wire} cload={out_wire}
Xsh_hold vdd vss vcmx vcmo c1 c2 ib3 dmv cmv dmi cmi node loopcase cf=0.6p csum=69f cload={0.55p + out_wire/2}

* open-loop instance held at its operating point by a very slow differential servo
* It runs at each bias current of the range in turn.
Iol_ib olib vss 20u
Xol olp oln olop olon olib vcmo c1 c2 vdd vss ota
Vol_ac olac 0 dc 0 ac 0
Vol_target oltarget 0 0
Bol_err olerr 0 v=v(olop)-v(olon)-v(oltarget)
Rol_lp olerr ollp 1G
Col_lp ollp 0 1
Bol_p olp 0 v=v(vcmx)+0.5*(v(olac)-v(ollp))
Bol_n oln 0 v=v(vcmx)-0.5*(v(olac)-v(ollp))
Col_p olop 0 0.9p
Col_n olon 0 0.9p
Bol_sv olsv 0 v=v(xol.nbias)+10*(0.5*(v(olop)+v(olon))-v(vcmo))
Lol_sv olsv xol.vcmfb 1e9

* starting point for the operating point of the many gain-boosted instances
.nodeset v(xoa1_int.ap)={0.35*vdd} v(xoa1_int.an)={0.35*vdd} v(xoa1_int.inp)={0.25*vdd} v(xoa1_int.inn)={0.25*vdd}
+ v(xoa1_int.xota.gcp)={0.37*vdd} v(xoa1_int.xota.gcn)={0.37*vdd} v(xoa1_int.xota.fp)=0.14 v(xoa1_int.xota.fn)=0.14 v(xoa1_int.xota.vcmfb)={0.25*vdd}
.nodeset v(xoa1_hold.ap)={0.35*vdd} v(xoa1_hold.an)={0.35*vdd} v(xoa1_hold.inp)={0.25*vdd} v(xoa1_hold.inn)={0.25*vdd}
+ v(xoa1_hold.xota.gcp)={0.37*vdd} v(xoa1_hold.xota.gcn)={0.37*vdd} v(xoa1_hold.xota.fp)=0.14 v(xoa1_hold.xota.fn)=0.14 v(xoa1_hold.xota.vcmfb)={0.25*vdd}
.nodeset v(xoa2_int.ap)={0.35*vdd} v(xoa2_int.an)={0.35*vdd} v(xoa2_int.inp)={0.25*vdd} v(xoa2_int.inn)={0.25*vdd}
+ v(xoa2_int.xota.gcp)={0.37*vdd} v(xoa2_int.xota.gcn)={0.37*vdd} v(xoa2_int.xota.fp)=0.14 v(xoa2_int.xota.fn)=0.14 v(xoa2_int.xota.vcmfb)={0.25*vdd}
.nodeset v(xoa2_hold.ap)={0.35*vdd} v(xoa2_hold.an)={0.35*vdd} v(xoa2_hold.inp)={0.25*vdd} v(xoa2_hold.inn)={0.25*vdd}
+ v(xoa2_hold.xota.gcp)={0.37*vdd} v(xoa2_hold.xota.gcn)={0.37*vdd} v(xoa2_hold.xota.fp)=0.14 v(xoa2_hold.xota.fn)=0.14 v(xoa2_hold.xota.vcmfb)={0.25*vdd}
.nodeset v(xsh_hold.ap)={0.35*vdd} v(xsh_hold.an)={0.35*vdd} v(xsh_hold.inp)={0.25*vdd} v(xsh_hold.inn)={0.25*vdd}
+ v(xsh_hold.xota.gcp)={0.37*vdd} v(xsh_hold.xota.gcn)={0.37*vdd} v(xsh_hold.xota.fp)=0.14 v(xsh_hold.xota.fn)=0.14 v(xsh_hold.xota.vcmfb)={0.25*vdd}
.nodeset v(olop)={0.35*vdd} v(olon)={0.35*vdd} v(xol.gcp)={0.37*vdd} v(xol.gcn)={0.37*vdd} v(xol.fp)=0.14 v(xol.fn)=0.14 v(xol.vcmfb)={0.25*vdd}

.control
set noaskquit
foreach ib 20u 0.625u
  if $ib = 20u
    set range = burst
    set ib_fast = 25u
    set currents = ( 20u 25u )
  else
    set range = monitoring
    set ib_fast = $ib
    set currents = ( $ib )
  end
  alter @vib1[dc] = $ib
  alter @vib2[dc] = $ib_fast
  alter @vib3[dc] = $ib_fast
  echo "running $range range, $ib for OA1, $ib_fast for OA2 and the sample-and-hold"

  * differential loop, voltage then current injection
  alter @vdmv[acmag] = 1
  ac dec 40 10 10g
  set pv = $curplot
  alter @vdmv[acmag] = 0
  alter @vdmi[acmag] = 1
  ac dec 40 10 10g
  set pi = $curplot
  alter @vdmi[acmag] = 0

  * common-mode loop, current into the CMFB node then into the outputs
  alter @vnode[acmag] = 1
  ac dec 40 10 10g
  set pn = $curplot
  alter @vnode[acmag] = 0
  alter @vcmi[acmag] = 1
  ac dec 40 10 10g
  set po = $curplot
  alter @vcmi[acmag] = 0

  foreach c oa1_int oa1_hold oa2_int oa2_hold sh_hold
    setplot $po

    * Middlebrook double injection on the differential loop
    let tv = -({$pv}.v(x{$c}.ap)-{$pv}.v(x{$c}.an))/({$pv}.v(x{$c}.bp)-{$pv}.v(x{$c}.bn))
    let ia = {$pi}.i(v.x{$c}.vmp)-{$pi}.i(v.x{$c}.vmn)
    let ti = ia/(1-ia)
    let tdm = (tv*ti-1)/(tv+ti+2)

    * CMFB loop gain from the open-circuit impedances at its two nodes
    let z11 = {$pn}.v(x{$c}.xota.vcmfb)
    let z21 = 0.5*({$pn}.v(x{$c}.ap)+{$pn}.v(x{$c}.an))
    let z12 = 0.5*v(x{$c}.xota.vcmfb)
    let z22 = 0.25*(v(x{$c}.ap)+v(x{$c}.an))
    let tcm = -z12*z21/(z11*z22)

    let tdm_db = db(tdm)
    let tdm_ph = 180/pi*cph(tdm)
    let tcm_db = db(tcm)
    let tcm_ph = 180/pi*cph(tcm)
    let ugf_dm = -1
    let ugf_cm = -1
    meas ac ugf_dm when tdm_db=0 fall=last
    meas ac ugf_cm when tcm_db=0 fall=last
    if ugf_dm > 0
      meas ac ph_dm find tdm_ph at=ugf_dm
      let pm = 180+ph_dm
      let ugf = ugf_dm/1e6
      set phase = hold
      strcmp first $c oa1_int
      strcmp second $c oa2_int
      if $first = 0 | $second = 0
        set phase = integrate
      end
      echo "case $c $range, differential crossover at $&ugf MHz"
      echo "pm_{$phase}_deg = $&pm"
    else
      echo "Error: $c $range, differential crossover not found"
    end
    if ugf_cm > 0
      meas ac ph_cm find tcm_ph at=ugf_cm
      let pm = 180+ph_cm
      * Wrap into (-180, 180], because cph starts on the other branch when a leak through an open CMFB switch
      * at 105 C pulls the loop gain below 0 dB at 10 Hz.
      repeat 3
        if pm > 180
          let pm = pm - 360
        end
        if pm <= -180
          let pm = pm + 360
        end
      end
      let ugf = ugf_cm/1e6
      echo "case $c $range, common-mode crossover at $&ugf MHz"
      echo "pm_cm_deg = $&pm"
    else
      echo "Error: $c $range, common-mode crossover not found"
    end
  end

  * open-loop DC gain, at rest and with the outputs at the swing limits
  foreach ol_current $currents
    alter @iol_ib[dc] = $ol_current
    alter @vol_ac[acmag] = 1
    foreach vd 0 0.3
      alter @vol_target[dc] = $vd
      ac lin 1 1 1
      let gain = db((v(olop)-v(olon))/(v(olp)-v(oln)))
      let gain = real(gain)
      if $vd = 0
        echo "case $range at $ol_current"
        echo "dc_gain_db = $&gain"
      else
        echo "case $range at $ol_current"
        echo "dc_gain_swing_db = $&gain"
      end
    end
    op
    let nmargin = 1000*min(vecmin(@n.xol.xmn_cas_n.nsg13_lv_nmos[vds]-@n.xol.xmn_cas_n.nsg13_lv_nmos[vdss]), vecmin(@n.xol.xmn_fix_n.nsg13_lv_nmos[vds]-@n.xol.xmn_fix_n.nsg13_lv_nmos[vdss]))
    let pmargin = 1000*min(vecmin(@n.xol.xmp_cas_p.nsg13_lv_pmos[vds]-@n.xol.xmp_cas_p.nsg13_lv_pmos[vdss]), vecmin(@n.xol.xmp_top_p.nsg13_lv_pmos[vds]-@n.xol.xmp_top_p.nsg13_lv_pmos[vdss]))
    let vlow = v(olon)
    let vhigh = v(olop)
    echo "case $range at $ol_current, outputs at $&vlow V and $&vhigh V"
    echo "nmos_sat_margin_mv = $&nmargin"
    echo "pmos_sat_margin_mv = $&pmargin"
    alter @vol_target[dc] = 0
    alter @vol_ac[acmag] = 0
  end
end
rusage time
.endc
.end

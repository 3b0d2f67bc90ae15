LNA mode changes under a 0 dBm tone: the greatest terminal voltages of every switched and RF device
.include ../spice/lna.spice

* Off, high gain from 0.5 us, bypass from 1.3 us, off from 2 us, bypass again from
* 2.5 us, high gain from 3 us and off from 3.8 us: each of the six changes once. The
* receiver runs the reference only in high gain.
Vdd vdd 0 pwl(0 0 20n {vdd})
Iref vdd iref pwl(0 0 0.5u 0 0.51u 100u 1.3u 100u 1.31u 0 3u 0 3.01u 100u 3.8u 100u 3.81u 0)
Xlna rf_in rf_out vdd 0 0 iref en bypass lna

* Mode pins, each from a CMOS driver's 1 kohm with 2 ns edges
Ven en_drive 0 pwl(0 0 0.5u 0 0.502u {vdd} 2u {vdd} 2.002u 0 2.5u 0 2.502u {vdd} 3.8u {vdd} 3.802u 0)
Ren en_drive en 1k
Vbypass bypass_drive 0 pwl(0 0 1.3u 0 1.302u {vdd} 3u {vdd} 3.002u 0)
Rbypass bypass_drive bypass 1k

* 0 dBm available at 2.44 GHz throughout
.func emf(dbm) {sqrt(0.4 * pow(10, dbm / 10))}
Vsrc emf 0 dc 0 sin(0 {emf(0)} 2.44e9)
Rsrc emf rf_in 50
Rload rf_out 0 50

.control
tran 4p 4.2u 0 16p

* Terminals of each device, drain, gate, source and bulk
let m1_d = v(xlna.xamp.xs1.mid)
let m1_g = v(xlna.xamp.xs1.gate)
let m1_s = v(xlna.xamp.src1)
let m1_b = v(xlna.xamp.gnd_core)
let m2_d = v(xlna.d1)
let m2_g = v(xlna.xamp.gate2)
let m2_s = v(xlna.xamp.xs1.mid)
let m2_b = v(xlna.xamp.gnd_core)
let m3_d = v(xlna.xamp.xs2.x)
let m3_g = v(xlna.xamp.xs2.gate)
let m3_s = v(xlna.xamp.xs2.src)
let m3_b = v(xlna.xamp.gnd_core)
let m4_d = v(xlna.xamp.tank)
let m4_g = v(xlna.xamp.gate4)
let m4_s = v(xlna.xamp.xs2.x)
let m4_b = v(xlna.xamp.gnd_core)
let clamp1_d = v(xlna.d1)
let clamp1_g = v(xlna.d1)
let clamp1_s = v(xlna.xamp.clamp1)
let clamp1_b = v(xlna.xamp.clamp1)
let clamp2_d = v(xlna.xamp.tank)
let clamp2_g = v(xlna.xamp.tank)
let clamp2_s = v(xlna.xamp.clamp2)
let clamp2_b = v(xlna.xamp.clamp2)
let shunt_d = v(xlna.xamp.xs1.gate)
let shunt_g = v(xlna.xamp.hold)
let shunt_s = v(xlna.xamp.gnd_core)
let shunt_b = v(xlna.xamp.gnd_core)

* bias leaf
let bias_mbn_d = v(xlna.xamp.xbias.bypass_b)
let bias_mbn_g = v(bypass)
let bias_mbn_s = v(xlna.xamp.gnd_core)
let bias_mbn_b = v(xlna.xamp.gnd_core)
let bias_mbp_d = v(xlna.xamp.xbias.bypass_b)
let bias_mbp_g = v(bypass)
let bias_mbp_s = v(xlna.vdd_core)
let bias_mbp_b = v(xlna.vdd_core)
let bias_msn1_d = v(xlna.xamp.xbias.stop)
let bias_msn1_g = v(en)
let bias_msn1_s = v(xlna.xamp.xbias.stack)
let bias_msn1_b = v(xlna.xamp.gnd_core)
let bias_msn2_d = v(xlna.xamp.xbias.stack)
let bias_msn2_g = v(xlna.xamp.xbias.bypass_b)
let bias_msn2_s = v(xlna.xamp.gnd_core)
let bias_msn2_b = v(xlna.xamp.gnd_core)
let bias_msp1_d = v(xlna.xamp.xbias.stop)
let bias_msp1_g = v(en)
let bias_msp1_s = v(xlna.vdd_core)
let bias_msp1_b = v(xlna.vdd_core)
let bias_msp2_d = v(xlna.xamp.xbias.stop)
let bias_msp2_g = v(xlna.xamp.xbias.bypass_b)
let bias_msp2_s = v(xlna.vdd_core)
let bias_msp2_b = v(xlna.vdd_core)
let bias_mrn_d = v(xlna.xamp.xbias.run)
let bias_mrn_g = v(xlna.xamp.xbias.stop)
let bias_mrn_s = v(xlna.xamp.gnd_core)
let bias_mrn_b = v(xlna.xamp.gnd_core)
let bias_mrp_d = v(xlna.xamp.xbias.run)
let bias_mrp_g = v(xlna.xamp.xbias.stop)
let bias_mrp_s = v(xlna.vdd_core)
let bias_mrp_b = v(xlna.vdd_core)
let bias_mhp_d = v(xlna.xamp.hold)
let bias_mhp_g = v(xlna.xamp.xbias.run)
let bias_mhp_s = v(xlna.vdd_core)
let bias_mhp_b = v(xlna.vdd_core)
let bias_mhd_d = v(xlna.xamp.hold)
let bias_mhd_g = v(xlna.xamp.xbias.run)
let bias_mhd_s = v(xlna.xamp.gnd_core)
let bias_mhd_b = v(xlna.xamp.gnd_core)
let bias_mhc1_d = v(xlna.xamp.hold)
let bias_mhc1_g = v(xlna.xamp.hold)
let bias_mhc1_s = v(xlna.xamp.xbias.clamp1)
let bias_mhc1_b = v(xlna.xamp.gnd_core)
let bias_mhc2_d = v(xlna.xamp.xbias.clamp1)
let bias_mhc2_g = v(xlna.xamp.xbias.clamp1)
let bias_mhc2_s = v(xlna.xamp.xbias.clamp2)
let bias_mhc2_b = v(xlna.xamp.gnd_core)
let bias_mhc3_d = v(xlna.xamp.xbias.clamp2)
let bias_mhc3_g = v(xlna.xamp.xbias.clamp2)
let bias_mhc3_s = v(xlna.xamp.gnd_core)
let bias_mhc3_b = v(xlna.xamp.gnd_core)
let bias_miref_d = v(iref)
let bias_miref_g = v(xlna.xamp.xbias.stop)
let bias_miref_s = v(xlna.xamp.gnd_core)
let bias_miref_b = v(xlna.xamp.gnd_core)
let bias_mpoff_d = v(xlna.xamp.xbias.pgate)
let bias_mpoff_g = v(xlna.xamp.xbias.run)
let bias_mpoff_s = v(xlna.vdd_core)
let bias_mpoff_b = v(xlna.vdd_core)
let bias_mcas1_d = v(xlna.xamp.vcas1)
let bias_mcas1_g = v(xlna.xamp.xbias.run)
let bias_mcas1_s = v(xlna.vdd_core)
let bias_mcas1_b = v(xlna.vdd_core)
let bias_mcas2_d = v(xlna.xamp.vcas2)
let bias_mcas2_g = v(xlna.xamp.xbias.run)
let bias_mcas2_s = v(xlna.vdd_core)
let bias_mcas2_b = v(xlna.vdd_core)
let bias_mfoot_d = v(xlna.xamp.xbias.foot)
let bias_mfoot_g = v(xlna.xamp.xbias.run)
let bias_mfoot_s = v(xlna.xamp.gnd_core)
let bias_mfoot_b = v(xlna.xamp.gnd_core)
let bias_mbias2_d = v(xlna.xamp.vbias2)
let bias_mbias2_g = v(xlna.xamp.xbias.stop)
let bias_mbias2_s = v(xlna.xamp.gnd_core)
let bias_mbias2_b = v(xlna.xamp.gnd_core)
let bias_mc0_0_d = v(xlna.xamp.xbias.ref1)
let bias_mc0_0_g = v(xlna.xamp.xbias.cas1)
let bias_mc0_0_s = v(xlna.xamp.xbias.mid1)
let bias_mc0_0_b = v(xlna.xamp.gnd_core)
let bias_mc0_1_d = v(xlna.xamp.xbias.ref1)
let bias_mc0_1_g = v(xlna.xamp.xbias.cas1)
let bias_mc0_1_s = v(xlna.xamp.xbias.mid1)
let bias_mc0_1_b = v(xlna.xamp.gnd_core)
let bias_mr1_0_d = v(xlna.xamp.xbias.mid1)
let bias_mr1_0_g = v(xlna.xamp.xbias.ref1)
let bias_mr1_0_s = v(xlna.xamp.gnd_core)
let bias_mr1_0_b = v(xlna.xamp.gnd_core)
let bias_mr1_1_d = v(xlna.xamp.xbias.mid1)
let bias_mr1_1_g = v(xlna.xamp.xbias.ref1)
let bias_mr1_1_s = v(xlna.xamp.gnd_core)
let bias_mr1_1_b = v(xlna.xamp.gnd_core)
let bias_mv2_d = v(xlna.xamp.xbias.cas)
let bias_mv2_g = v(xlna.xamp.xbias.cas)
let bias_mv2_s = v(xlna.xamp.xbias.vmid)
let bias_mv2_b = v(xlna.xamp.gnd_core)
let bias_mv1_d = v(xlna.xamp.xbias.vmid)
let bias_mv1_g = v(xlna.xamp.xbias.vmid)
let bias_mv1_s = v(xlna.xamp.xbias.foot)
let bias_mv1_b = v(xlna.xamp.gnd_core)
let bias_mref_d = v(iref)
let bias_mref_g = v(iref)
let bias_mref_s = v(xlna.xamp.gnd_core)
let bias_mref_b = v(xlna.xamp.gnd_core)
let bias_mcp_d = v(xlna.xamp.xbias.copy)
let bias_mcp_g = v(iref)
let bias_mcp_s = v(xlna.xamp.gnd_core)
let bias_mcp_b = v(xlna.xamp.gnd_core)
let bias_mcb_d = v(xlna.xamp.xbias.pgate)
let bias_mcb_g = v(xlna.xamp.xbias.cas1)
let bias_mcb_s = v(xlna.xamp.xbias.copy)
let bias_mcb_b = v(xlna.xamp.gnd_core)
let bias_mp1_d = v(xlna.xamp.xbias.pgate)
let bias_mp1_g = v(xlna.xamp.xbias.pgate)
let bias_mp1_s = v(xlna.vdd_core)
let bias_mp1_b = v(xlna.vdd_core)
let bias_mp2_d = v(xlna.xamp.vbias2)
let bias_mp2_g = v(xlna.xamp.xbias.pgate)
let bias_mp2_s = v(xlna.vdd_core)
let bias_mp2_b = v(xlna.vdd_core)
let bias_mp3_d = v(xlna.xamp.xbias.ref1)
let bias_mp3_g = v(xlna.xamp.xbias.pgate)
let bias_mp3_s = v(xlna.vdd_core)
let bias_mp3_b = v(xlna.vdd_core)
let bias_mr3_d = v(xlna.xamp.xbias.drain3)
let bias_mr3_g = v(xlna.xamp.vbias2)
let bias_mr3_s = v(xlna.xamp.xbias.source3)
let bias_mr3_b = v(xlna.xamp.gnd_core)
* bypass leaf
let bypass_mne_d = v(xlna.xamp.xbypass.en_b)
let bypass_mne_g = v(en)
let bypass_mne_s = v(xlna.xamp.gnd_core)
let bypass_mne_b = v(xlna.xamp.gnd_core)
let bypass_mpe_d = v(xlna.xamp.xbypass.en_b)
let bypass_mpe_g = v(en)
let bypass_mpe_s = v(xlna.vdd_core)
let bypass_mpe_b = v(xlna.vdd_core)
let bypass_mnb_d = v(xlna.xamp.xbypass.bypass_b)
let bypass_mnb_g = v(bypass)
let bypass_mnb_s = v(xlna.xamp.gnd_core)
let bypass_mnb_b = v(xlna.xamp.gnd_core)
let bypass_mpb_d = v(xlna.xamp.xbypass.bypass_b)
let bypass_mpb_g = v(bypass)
let bypass_mpb_s = v(xlna.vdd_core)
let bypass_mpb_b = v(xlna.vdd_core)
let bypass_mnt1_d = v(xlna.xamp.xbypass.through)
let bypass_mnt1_g = v(xlna.xamp.xbypass.en_b)
let bypass_mnt1_s = v(xlna.xamp.gnd_core)
let bypass_mnt1_b = v(xlna.xamp.gnd_core)
let bypass_mnt2_d = v(xlna.xamp.xbypass.through)
let bypass_mnt2_g = v(xlna.xamp.xbypass.bypass_b)
let bypass_mnt2_s = v(xlna.xamp.gnd_core)
let bypass_mnt2_b = v(xlna.xamp.gnd_core)
let bypass_mpt1_d = v(xlna.xamp.xbypass.through_p)
let bypass_mpt1_g = v(xlna.xamp.xbypass.en_b)
let bypass_mpt1_s = v(xlna.vdd_core)
let bypass_mpt1_b = v(xlna.vdd_core)
let bypass_mpt2_d = v(xlna.xamp.xbypass.through)
let bypass_mpt2_g = v(xlna.xamp.xbypass.bypass_b)
let bypass_mpt2_s = v(xlna.xamp.xbypass.through_p)
let bypass_mpt2_b = v(xlna.vdd_core)
let bypass_mni1_d = v(xlna.xamp.xbypass.isolate)
let bypass_mni1_g = v(xlna.xamp.xbypass.en_b)
let bypass_mni1_s = v(xlna.xamp.gnd_core)
let bypass_mni1_b = v(xlna.xamp.gnd_core)
let bypass_mni2_d = v(xlna.xamp.xbypass.isolate)
let bypass_mni2_g = v(bypass)
let bypass_mni2_s = v(xlna.xamp.gnd_core)
let bypass_mni2_b = v(xlna.xamp.gnd_core)
let bypass_mpi1_d = v(xlna.xamp.xbypass.isolate_p)
let bypass_mpi1_g = v(xlna.xamp.xbypass.en_b)
let bypass_mpi1_s = v(xlna.vdd_core)
let bypass_mpi1_b = v(xlna.vdd_core)
let bypass_mpi2_d = v(xlna.xamp.xbypass.isolate)
let bypass_mpi2_g = v(bypass)
let bypass_mpi2_s = v(xlna.xamp.xbypass.isolate_p)
let bypass_mpi2_b = v(xlna.vdd_core)
let bypass_ms1_d = v(rf_in)
let bypass_ms1_g = v(xlna.xamp.xbypass.gate1)
let bypass_ms1_s = v(xlna.xamp.xbypass.mid)
let bypass_ms1_b = v(xlna.xamp.xbypass.body1)
let bypass_ms2_d = v(rf_out)
let bypass_ms2_g = v(xlna.xamp.xbypass.gate2)
let bypass_ms2_s = v(xlna.xamp.xbypass.mid)
let bypass_ms2_b = v(xlna.xamp.xbypass.body2)
let bypass_ms3_d = v(xlna.xamp.xbypass.mid)
let bypass_ms3_g = v(xlna.xamp.xbypass.gate3)
let bypass_ms3_s = v(xlna.xamp.gnd_core)
let bypass_ms3_b = v(xlna.xamp.xbypass.body3)

* Gate-bulk counts while a device is off: M1 to M4 unless the amplifier runs, the
* stage-1 shunt while it runs, the series switches unless in bypass and the isolating
* shunt unless the amplifier runs. Every other device is judged throughout.
let half = vecmax(v(vdd)) / 2
let runs = (v(en) gt half) * (v(bypass) lt half)
let through = (v(en) gt half) * (v(bypass) gt half)
set devices = ( m1 m2 m3 m4 clamp1 clamp2 shunt )
set devices = ( $devices bias_mbn bias_mbp bias_msn1 bias_msn2 bias_msp1 bias_msp2 bias_mrn bias_mrp )
set devices = ( $devices bias_mhp bias_mhd bias_mhc1 bias_mhc2 bias_mhc3 bias_miref bias_mpoff bias_mcas1 )
set devices = ( $devices bias_mcas2 bias_mfoot bias_mbias2 bias_mc0_0 bias_mc0_1 bias_mr1_0 bias_mr1_1 )
set devices = ( $devices bias_mv2 bias_mv1 bias_mref bias_mcp bias_mcb bias_mp1 bias_mp2 bias_mp3 )
set devices = ( $devices bias_mr3 bypass_mne bypass_mpe bypass_mnb bypass_mpb bypass_mnt1 bypass_mnt2 )
set devices = ( $devices bypass_mpt1 bypass_mpt2 bypass_mni1 bypass_mni2 bypass_mpi1 bypass_mpi2 )
set devices = ( $devices bypass_ms1 bypass_ms2 bypass_ms3 )
foreach device $devices
  let {$device}_off = 1
end
foreach device m1 m2 m3 m4
  let {$device}_off = 1 - runs
end
let shunt_off = runs
let bypass_ms1_off = 1 - through
let bypass_ms2_off = 1 - through
let bypass_ms3_off = 1 - runs

* Peaks from after power-up to the end
echo > mode_stress.txt
foreach device $devices
  let pair = abs({$device}_g - {$device}_s)
  meas tran {$device}_gs_peak max pair from=0.2u to=4.2u
  let pair = abs({$device}_g - {$device}_d)
  meas tran {$device}_gd_peak max pair from=0.2u to=4.2u
  let pair = abs({$device}_d - {$device}_s)
  meas tran {$device}_ds_peak max pair from=0.2u to=4.2u
  let pair = abs({$device}_g - {$device}_b) * {$device}_off
  meas tran {$device}_gb_peak max pair from=0.2u to=4.2u
  print {$device}_gs_peak {$device}_gd_peak {$device}_ds_peak {$device}_gb_peak >> mode_stress.txt
end
.endc
.end

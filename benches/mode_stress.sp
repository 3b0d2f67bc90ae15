LNA mode changes under a 0 dBm tone: the greatest terminal voltages of every switched and RF device
.include ../spice/lna.spice

* Off, high gain from 0.5 us, bypass from 1.6 us, off from 2.0 us, bypass again from
* 2.3 us, high gain from 2.7 us and off from 3.8 us: each of the six changes once. The
* receiver runs the reference only in high gain. Each high-gain segment lasts 1.1 us,
* since the shunt lets M1's gate go up to 0.75 us after the pins at ss_cold; the bypass
* and off segments only need the switches' gates settled, about 0.2 us.
Vdd vdd 0 pwl(0 0 20n {vdd})
Iref vdd iref pwl(0 0 0.5u 0 0.51u 100u 1.6u 100u 1.61u 0 2.7u 0 2.71u 100u 3.8u 100u 3.81u 0)
Xlna rf_in rf_out vdd 0 0 iref en bypass lna

* Mode pins, each from a CMOS driver's 1 kohm with 2 ns edges
Ven en_drive 0 pwl(0 0 0.5u 0 0.502u {vdd} 2.0u {vdd} 2.002u 0 2.3u 0 2.302u {vdd} 3.8u {vdd} 3.802u 0)
Ren en_drive en 1k
Vbypass bypass_drive 0 pwl(0 0 1.6u 0 1.602u {vdd} 2.7u {vdd} 2.702u 0)
Rbypass bypass_drive bypass 1k

* 0 dBm available at 2.44 GHz throughout
.func emf(dbm) {sqrt(0.4 * pow(10, dbm / 10))}
Vsrc emf 0 dc 0 sin(0 {emf(0)} 2.44e9)
Rsrc emf rf_in 50
Rload rf_out 0 50

.control
tran 5p 4.1u 0 25p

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
let bias_mrc1_d = v(xlna.xamp.rail)
let bias_mrc1_g = v(xlna.xamp.rail)
let bias_mrc1_s = v(xlna.xamp.xbias.clamp1)
let bias_mrc1_b = v(xlna.xamp.gnd_core)
let bias_mrc2_d = v(xlna.xamp.xbias.clamp1)
let bias_mrc2_g = v(xlna.xamp.xbias.clamp1)
let bias_mrc2_s = v(xlna.xamp.xbias.floor)
let bias_mrc2_b = v(xlna.xamp.gnd_core)
let bias_mrc3_d = v(xlna.xamp.xbias.floor)
let bias_mrc3_g = v(xlna.xamp.xbias.floor)
let bias_mrc3_s = v(xlna.xamp.gnd_core)
let bias_mrc3_b = v(xlna.xamp.gnd_core)
let bias_mie_d = v(en)
let bias_mie_g = v(xlna.xamp.rail)
let bias_mie_s = v(xlna.xamp.xbias.en_in)
let bias_mie_b = v(xlna.xamp.gnd_core)
let bias_mib_d = v(bypass)
let bias_mib_g = v(xlna.xamp.rail)
let bias_mib_s = v(xlna.xamp.xbias.bypass_in)
let bias_mib_b = v(xlna.xamp.gnd_core)
let bias_men_d = v(xlna.xamp.xbias.en_b)
let bias_men_g = v(xlna.xamp.xbias.en_in)
let bias_men_s = v(xlna.xamp.gnd_core)
let bias_men_b = v(xlna.xamp.gnd_core)
let bias_mep_d = v(xlna.xamp.xbias.en_b)
let bias_mep_g = v(xlna.xamp.xbias.en_in)
let bias_mep_s = v(xlna.xamp.rail)
let bias_mep_b = v(xlna.xamp.rail)
let bias_mke_d = v(xlna.xamp.xbias.en_in)
let bias_mke_g = v(xlna.xamp.xbias.en_b)
let bias_mke_s = v(xlna.xamp.rail)
let bias_mke_b = v(xlna.xamp.rail)
let bias_mkb_d = v(xlna.xamp.xbias.bypass_in)
let bias_mkb_g = v(xlna.xamp.xbias.bypass_b)
let bias_mkb_s = v(xlna.xamp.rail)
let bias_mkb_b = v(xlna.xamp.rail)
let bias_mbn_d = v(xlna.xamp.xbias.bypass_b)
let bias_mbn_g = v(xlna.xamp.xbias.bypass_in)
let bias_mbn_s = v(xlna.xamp.gnd_core)
let bias_mbn_b = v(xlna.xamp.gnd_core)
let bias_mbp_d = v(xlna.xamp.xbias.bypass_b)
let bias_mbp_g = v(xlna.xamp.xbias.bypass_in)
let bias_mbp_s = v(xlna.xamp.rail)
let bias_mbp_b = v(xlna.xamp.rail)
let bias_msn1_d = v(xlna.xamp.xbias.stop)
let bias_msn1_g = v(xlna.xamp.xbias.en_in)
let bias_msn1_s = v(xlna.xamp.xbias.stack)
let bias_msn1_b = v(xlna.xamp.gnd_core)
let bias_msn2_d = v(xlna.xamp.xbias.stack)
let bias_msn2_g = v(xlna.xamp.xbias.bypass_b)
let bias_msn2_s = v(xlna.xamp.gnd_core)
let bias_msn2_b = v(xlna.xamp.gnd_core)
let bias_msp1_d = v(xlna.xamp.xbias.stop)
let bias_msp1_g = v(xlna.xamp.xbias.en_in)
let bias_msp1_s = v(xlna.xamp.rail)
let bias_msp1_b = v(xlna.xamp.rail)
let bias_msp2_d = v(xlna.xamp.xbias.stop)
let bias_msp2_g = v(xlna.xamp.xbias.bypass_b)
let bias_msp2_s = v(xlna.xamp.rail)
let bias_msp2_b = v(xlna.xamp.rail)
let bias_mrn_d = v(xlna.xamp.xbias.run)
let bias_mrn_g = v(xlna.xamp.xbias.stop)
let bias_mrn_s = v(xlna.xamp.gnd_core)
let bias_mrn_b = v(xlna.xamp.gnd_core)
let bias_mrp_d = v(xlna.xamp.xbias.run)
let bias_mrp_g = v(xlna.xamp.xbias.stop)
let bias_mrp_s = v(xlna.xamp.rail)
let bias_mrp_b = v(xlna.xamp.rail)
let bias_man1_d = v(xlna.xamp.xbias.active)
let bias_man1_g = v(xlna.xamp.xbias.stop)
let bias_man1_s = v(xlna.xamp.xbias.stack_active)
let bias_man1_b = v(xlna.xamp.gnd_core)
let bias_man2_d = v(xlna.xamp.xbias.stack_active)
let bias_man2_g = v(xlna.xamp.hold)
let bias_man2_s = v(xlna.xamp.gnd_core)
let bias_man2_b = v(xlna.xamp.gnd_core)
let bias_map1_d = v(xlna.xamp.xbias.active)
let bias_map1_g = v(xlna.xamp.xbias.stop)
let bias_map1_s = v(xlna.xamp.rail)
let bias_map1_b = v(xlna.xamp.rail)
let bias_map2_d = v(xlna.xamp.xbias.active)
let bias_map2_g = v(xlna.xamp.hold)
let bias_map2_s = v(xlna.xamp.rail)
let bias_map2_b = v(xlna.xamp.rail)
let bias_min_d = v(xlna.xamp.xbias.idle)
let bias_min_g = v(xlna.xamp.xbias.active)
let bias_min_s = v(xlna.xamp.gnd_core)
let bias_min_b = v(xlna.xamp.gnd_core)
let bias_mip_d = v(xlna.xamp.xbias.idle)
let bias_mip_g = v(xlna.xamp.xbias.active)
let bias_mip_s = v(xlna.xamp.rail)
let bias_mip_b = v(xlna.xamp.rail)
let bias_mwn_d = v(xlna.xamp.xbias.drive)
let bias_mwn_g = v(xlna.xamp.xbias.idle)
let bias_mwn_s = v(xlna.xamp.xbias.floor)
let bias_mwn_b = v(xlna.xamp.gnd_core)
let bias_mwp_d = v(xlna.xamp.xbias.drive)
let bias_mwp_g = v(xlna.xamp.xbias.idle)
let bias_mwp_s = v(xlna.xamp.rail)
let bias_mwp_b = v(xlna.xamp.rail)
let bias_mgn1_d = v(xlna.xamp.xbias.waiting)
let bias_mgn1_g = v(xlna.xamp.vbias2)
let bias_mgn1_s = v(xlna.xamp.xbias.tripped)
let bias_mgn1_b = v(xlna.xamp.gnd_core)
let bias_mgn2_d = v(xlna.xamp.xbias.tripped)
let bias_mgn2_g = v(xlna.xamp.xbias.run)
let bias_mgn2_s = v(xlna.xamp.gnd_core)
let bias_mgn2_b = v(xlna.xamp.gnd_core)
let bias_mgp1_d = v(xlna.xamp.xbias.waiting)
let bias_mgp1_g = v(xlna.xamp.vbias2)
let bias_mgp1_s = v(xlna.xamp.rail)
let bias_mgp1_b = v(xlna.xamp.rail)
let bias_mgp2_d = v(xlna.xamp.xbias.waiting)
let bias_mgp2_g = v(xlna.xamp.xbias.run)
let bias_mgp2_s = v(xlna.xamp.rail)
let bias_mgp2_b = v(xlna.xamp.rail)
let bias_mqn1_d = v(xlna.xamp.xbias.starting)
let bias_mqn1_g = v(xlna.xamp.vbias2)
let bias_mqn1_s = v(xlna.xamp.xbias.started)
let bias_mqn1_b = v(xlna.xamp.gnd_core)
let bias_mqn2_d = v(xlna.xamp.xbias.started)
let bias_mqn2_g = v(xlna.xamp.xbias.active)
let bias_mqn2_s = v(xlna.xamp.gnd_core)
let bias_mqn2_b = v(xlna.xamp.gnd_core)
let bias_mqp1_d = v(xlna.xamp.xbias.starting)
let bias_mqp1_g = v(xlna.xamp.vbias2)
let bias_mqp1_s = v(xlna.xamp.rail)
let bias_mqp1_b = v(xlna.xamp.rail)
let bias_mqp2_d = v(xlna.xamp.xbias.starting)
let bias_mqp2_g = v(xlna.xamp.xbias.active)
let bias_mqp2_s = v(xlna.xamp.rail)
let bias_mqp2_b = v(xlna.xamp.rail)
let bias_myn_d = v(xlna.xamp.xbias.ready)
let bias_myn_g = v(xlna.xamp.xbias.starting)
let bias_myn_s = v(xlna.xamp.xbias.floor)
let bias_myn_b = v(xlna.xamp.gnd_core)
let bias_myp_d = v(xlna.xamp.xbias.ready)
let bias_myp_g = v(xlna.xamp.xbias.starting)
let bias_myp_s = v(xlna.xamp.rail)
let bias_myp_b = v(xlna.xamp.rail)
let bias_mdn_d = v(xlna.xamp.xbias.head)
let bias_mdn_g = v(xlna.xamp.xbias.ready)
let bias_mdn_s = v(xlna.xamp.xbias.floor)
let bias_mdn_b = v(xlna.xamp.gnd_core)
let bias_mdp_d = v(xlna.xamp.xbias.head)
let bias_mdp_g = v(xlna.xamp.xbias.ready)
let bias_mdp_s = v(xlna.vdd_core)
let bias_mdp_b = v(xlna.vdd_core)
let bias_mhead_d = v(xlna.xamp.xbias.local)
let bias_mhead_g = v(xlna.xamp.xbias.head)
let bias_mhead_s = v(xlna.vdd_core)
let bias_mhead_b = v(xlna.vdd_core)
let bias_mfollow_d = v(xlna.vdd_core)
let bias_mfollow_g = v(xlna.xamp.rail)
let bias_mfollow_s = v(xlna.xamp.xbias.local)
let bias_mfollow_b = v(xlna.xamp.gnd_core)
let bias_mtn_d = v(xlna.xamp.xbias.release)
let bias_mtn_g = v(xlna.xamp.xbias.waiting)
let bias_mtn_s = v(xlna.xamp.gnd_core)
let bias_mtn_b = v(xlna.xamp.gnd_core)
let bias_mtp_d = v(xlna.xamp.xbias.release)
let bias_mtp_g = v(xlna.xamp.xbias.waiting)
let bias_mtp_s = v(xlna.xamp.rail)
let bias_mtp_b = v(xlna.xamp.rail)
let bias_mhp_d = v(xlna.xamp.hold)
let bias_mhp_g = v(xlna.xamp.xbias.run)
let bias_mhp_s = v(xlna.xamp.rail)
let bias_mhp_b = v(xlna.xamp.rail)
let bias_mhd_d = v(xlna.xamp.hold)
let bias_mhd_g = v(xlna.xamp.xbias.release)
let bias_mhd_s = v(xlna.xamp.gnd_core)
let bias_mhd_b = v(xlna.xamp.gnd_core)
let bias_miref_d = v(iref)
let bias_miref_g = v(xlna.xamp.xbias.idle)
let bias_miref_s = v(xlna.xamp.gnd_core)
let bias_miref_b = v(xlna.xamp.gnd_core)
let bias_mpoff_d = v(xlna.xamp.xbias.pgate)
let bias_mpoff_g = v(xlna.xamp.xbias.drive)
let bias_mpoff_s = v(xlna.xamp.xbias.local)
let bias_mpoff_b = v(xlna.xamp.xbias.local)
let bias_mfc1_d = v(xlna.vdd_core)
let bias_mfc1_g = v(xlna.xamp.rail)
let bias_mfc1_s = v(xlna.xamp.vcas1)
let bias_mfc1_b = v(xlna.xamp.gnd_core)
let bias_mfc2_d = v(xlna.vdd_core)
let bias_mfc2_g = v(xlna.xamp.rail)
let bias_mfc2_s = v(xlna.xamp.vcas2)
let bias_mfc2_b = v(xlna.xamp.gnd_core)
let bias_mfoot_d = v(xlna.xamp.xbias.foot)
let bias_mfoot_g = v(xlna.xamp.xbias.active)
let bias_mfoot_s = v(xlna.xamp.gnd_core)
let bias_mfoot_b = v(xlna.xamp.gnd_core)
let bias_mbias2_d = v(xlna.xamp.vbias2)
let bias_mbias2_g = v(xlna.xamp.xbias.idle)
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
let bias_msw1_d = v(xlna.xamp.vcas1)
let bias_msw1_g = v(xlna.xamp.xbias.release)
let bias_msw1_s = v(xlna.xamp.xbias.cas1)
let bias_msw1_b = v(xlna.xamp.xbias.cas1)
let bias_msw2_d = v(xlna.xamp.vcas2)
let bias_msw2_g = v(xlna.xamp.xbias.release)
let bias_msw2_s = v(xlna.xamp.xbias.cas)
let bias_msw2_b = v(xlna.xamp.xbias.cas)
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
let bias_mp1_s = v(xlna.xamp.xbias.local)
let bias_mp1_b = v(xlna.xamp.xbias.local)
let bias_mp2_d = v(xlna.xamp.vbias2)
let bias_mp2_g = v(xlna.xamp.xbias.pgate)
let bias_mp2_s = v(xlna.xamp.xbias.local)
let bias_mp2_b = v(xlna.xamp.xbias.local)
let bias_mp3_d = v(xlna.xamp.xbias.ref1)
let bias_mp3_g = v(xlna.xamp.xbias.pgate)
let bias_mp3_s = v(xlna.xamp.xbias.local)
let bias_mp3_b = v(xlna.xamp.xbias.local)
let bias_mr3_d = v(xlna.xamp.xbias.drain3)
let bias_mr3_g = v(xlna.xamp.vbias2)
let bias_mr3_s = v(xlna.xamp.xbias.source3)
let bias_mr3_b = v(xlna.xamp.gnd_core)
* bypass leaf
let bypass_mie_d = v(en)
let bypass_mie_g = v(xlna.xamp.rail)
let bypass_mie_s = v(xlna.xamp.xbypass.en_in)
let bypass_mie_b = v(xlna.xamp.gnd_core)
let bypass_mib_d = v(bypass)
let bypass_mib_g = v(xlna.xamp.rail)
let bypass_mib_s = v(xlna.xamp.xbypass.bypass_in)
let bypass_mib_b = v(xlna.xamp.gnd_core)
let bypass_mke_d = v(xlna.xamp.xbypass.en_in)
let bypass_mke_g = v(xlna.xamp.xbypass.en_b)
let bypass_mke_s = v(xlna.xamp.rail)
let bypass_mke_b = v(xlna.xamp.rail)
let bypass_mkb_d = v(xlna.xamp.xbypass.bypass_in)
let bypass_mkb_g = v(xlna.xamp.xbypass.bypass_b)
let bypass_mkb_s = v(xlna.xamp.rail)
let bypass_mkb_b = v(xlna.xamp.rail)
let bypass_mne_d = v(xlna.xamp.xbypass.en_b)
let bypass_mne_g = v(xlna.xamp.xbypass.en_in)
let bypass_mne_s = v(xlna.xamp.gnd_core)
let bypass_mne_b = v(xlna.xamp.gnd_core)
let bypass_mpe_d = v(xlna.xamp.xbypass.en_b)
let bypass_mpe_g = v(xlna.xamp.xbypass.en_in)
let bypass_mpe_s = v(xlna.xamp.rail)
let bypass_mpe_b = v(xlna.xamp.rail)
let bypass_mnb_d = v(xlna.xamp.xbypass.bypass_b)
let bypass_mnb_g = v(xlna.xamp.xbypass.bypass_in)
let bypass_mnb_s = v(xlna.xamp.gnd_core)
let bypass_mnb_b = v(xlna.xamp.gnd_core)
let bypass_mpb_d = v(xlna.xamp.xbypass.bypass_b)
let bypass_mpb_g = v(xlna.xamp.xbypass.bypass_in)
let bypass_mpb_s = v(xlna.xamp.rail)
let bypass_mpb_b = v(xlna.xamp.rail)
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
let bypass_mpt1_s = v(xlna.xamp.rail)
let bypass_mpt1_b = v(xlna.xamp.rail)
let bypass_mpt2_d = v(xlna.xamp.xbypass.through)
let bypass_mpt2_g = v(xlna.xamp.xbypass.bypass_b)
let bypass_mpt2_s = v(xlna.xamp.xbypass.through_p)
let bypass_mpt2_b = v(xlna.xamp.rail)
let bypass_mni1_d = v(xlna.xamp.xbypass.isolate)
let bypass_mni1_g = v(xlna.xamp.xbypass.en_b)
let bypass_mni1_s = v(xlna.xamp.gnd_core)
let bypass_mni1_b = v(xlna.xamp.gnd_core)
let bypass_mni2_d = v(xlna.xamp.xbypass.isolate)
let bypass_mni2_g = v(xlna.xamp.xbypass.bypass_in)
let bypass_mni2_s = v(xlna.xamp.gnd_core)
let bypass_mni2_b = v(xlna.xamp.gnd_core)
let bypass_mpi1_d = v(xlna.xamp.xbypass.isolate_p)
let bypass_mpi1_g = v(xlna.xamp.xbypass.en_b)
let bypass_mpi1_s = v(xlna.xamp.rail)
let bypass_mpi1_b = v(xlna.xamp.rail)
let bypass_mpi2_d = v(xlna.xamp.xbypass.isolate)
let bypass_mpi2_g = v(xlna.xamp.xbypass.bypass_in)
let bypass_mpi2_s = v(xlna.xamp.xbypass.isolate_p)
let bypass_mpi2_b = v(xlna.xamp.rail)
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
set devices = ( m1 m2 m3 m4 clamp1 clamp2 shunt bias_mrc1 bias_mrc2 bias_mrc3 bias_mie bias_mib )
set devices = ( $devices bias_men bias_mep bias_mke bias_mkb bias_mbn bias_mbp bias_msn1 bias_msn2 )
set devices = ( $devices bias_msp1 bias_msp2 bias_mrn bias_mrp bias_man1 bias_man2 bias_map1 bias_map2 )
set devices = ( $devices bias_min bias_mip bias_mwn bias_mwp bias_mgn1 bias_mgn2 bias_mgp1 bias_mgp2 )
set devices = ( $devices bias_mqn1 bias_mqn2 bias_mqp1 bias_mqp2 bias_myn bias_myp bias_mdn bias_mdp )
set devices = ( $devices bias_mhead bias_mfollow bias_mtn bias_mtp bias_mhp bias_mhd bias_miref bias_mpoff )
set devices = ( $devices bias_mfc1 bias_mfc2 bias_mfoot bias_mbias2 bias_mc0_0 bias_mc0_1 bias_mr1_0 )
set devices = ( $devices bias_mr1_1 bias_mv2 bias_mv1 bias_msw1 bias_msw2 bias_mref bias_mcp bias_mcb )
set devices = ( $devices bias_mp1 bias_mp2 bias_mp3 bias_mr3 bypass_mie bypass_mib bypass_mke bypass_mkb )
set devices = ( $devices bypass_mne bypass_mpe bypass_mnb bypass_mpb )
set devices = ( $devices bypass_mnt1 bypass_mnt2 bypass_mpt1 bypass_mpt2 bypass_mni1 bypass_mni2 )
set devices = ( $devices bypass_mpi1 bypass_mpi2 bypass_ms1 bypass_ms2 bypass_ms3 )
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
  meas tran {$device}_gs_peak max pair from=0.2u to=4.1u
  let pair = abs({$device}_g - {$device}_d)
  meas tran {$device}_gd_peak max pair from=0.2u to=4.1u
  let pair = abs({$device}_d - {$device}_s)
  meas tran {$device}_ds_peak max pair from=0.2u to=4.1u
  let pair = abs({$device}_g - {$device}_b) * {$device}_off
  meas tran {$device}_gb_peak max pair from=0.2u to=4.1u
  print {$device}_gs_peak {$device}_gd_peak {$device}_ds_peak {$device}_gb_peak >> mode_stress.txt
end
.endc
.end

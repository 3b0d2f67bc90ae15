* LNA supply decoupling: bulk MIM bank and bond resonance damping

.subckt lna_decap vdd gnd

* bulk bank
* 28 units of 30 x 30 um, about 51 pF, so this branch resonates with its 50 pH near 3.2 GHz like the
* stage bypasses. A larger bank would turn inductive in band and anti-resonate with them.
* Bottom plates sit on gnd here and in the damping branches, so their substrate capacitance is shorted.
XCB_1 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_2 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_3 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_4 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_5 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_6 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_7 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_8 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_9 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_10 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_11 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_12 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_13 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_14 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_15 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_16 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_17 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_18 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_19 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_20 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_21 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_22 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_23 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_24 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_25 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_26 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_27 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB_28 vdd gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* damping branches
* 110 R-C pairs, about 200 pF behind 2.7 ohm, damp the bond resonance near 0.3 GHz to a Q near 1.5.
* The resistance is split because each res_high_po head alone is about 59 ohm at the widest width.
XRD_1 vdd damp1 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_1 damp1 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_2 vdd damp2 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_2 damp2 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_3 vdd damp3 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_3 damp3 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_4 vdd damp4 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_4 damp4 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_5 vdd damp5 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_5 damp5 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_6 vdd damp6 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_6 damp6 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_7 vdd damp7 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_7 damp7 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_8 vdd damp8 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_8 damp8 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_9 vdd damp9 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_9 damp9 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_10 vdd damp10 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_10 damp10 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_11 vdd damp11 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_11 damp11 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_12 vdd damp12 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_12 damp12 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_13 vdd damp13 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_13 damp13 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_14 vdd damp14 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_14 damp14 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_15 vdd damp15 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_15 damp15 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_16 vdd damp16 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_16 damp16 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_17 vdd damp17 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_17 damp17 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_18 vdd damp18 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_18 damp18 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_19 vdd damp19 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_19 damp19 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_20 vdd damp20 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_20 damp20 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_21 vdd damp21 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_21 damp21 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_22 vdd damp22 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_22 damp22 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_23 vdd damp23 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_23 damp23 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_24 vdd damp24 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_24 damp24 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_25 vdd damp25 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_25 damp25 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_26 vdd damp26 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_26 damp26 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_27 vdd damp27 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_27 damp27 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_28 vdd damp28 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_28 damp28 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_29 vdd damp29 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_29 damp29 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_30 vdd damp30 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_30 damp30 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_31 vdd damp31 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_31 damp31 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_32 vdd damp32 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_32 damp32 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_33 vdd damp33 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_33 damp33 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_34 vdd damp34 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_34 damp34 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_35 vdd damp35 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_35 damp35 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_36 vdd damp36 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_36 damp36 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_37 vdd damp37 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_37 damp37 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_38 vdd damp38 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_38 damp38 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_39 vdd damp39 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_39 damp39 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_40 vdd damp40 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_40 damp40 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_41 vdd damp41 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_41 damp41 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_42 vdd damp42 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_42 damp42 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_43 vdd damp43 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_43 damp43 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_44 vdd damp44 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_44 damp44 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_45 vdd damp45 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_45 damp45 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_46 vdd damp46 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_46 damp46 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_47 vdd damp47 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_47 damp47 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_48 vdd damp48 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_48 damp48 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_49 vdd damp49 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_49 damp49 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_50 vdd damp50 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_50 damp50 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_51 vdd damp51 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_51 damp51 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_52 vdd damp52 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_52 damp52 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_53 vdd damp53 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_53 damp53 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_54 vdd damp54 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_54 damp54 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_55 vdd damp55 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_55 damp55 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_56 vdd damp56 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_56 damp56 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_57 vdd damp57 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_57 damp57 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_58 vdd damp58 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_58 damp58 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_59 vdd damp59 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_59 damp59 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_60 vdd damp60 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_60 damp60 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_61 vdd damp61 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_61 damp61 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_62 vdd damp62 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_62 damp62 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_63 vdd damp63 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_63 damp63 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_64 vdd damp64 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_64 damp64 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_65 vdd damp65 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_65 damp65 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_66 vdd damp66 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_66 damp66 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_67 vdd damp67 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_67 damp67 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_68 vdd damp68 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_68 damp68 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_69 vdd damp69 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_69 damp69 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_70 vdd damp70 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_70 damp70 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_71 vdd damp71 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_71 damp71 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_72 vdd damp72 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_72 damp72 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_73 vdd damp73 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_73 damp73 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_74 vdd damp74 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_74 damp74 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_75 vdd damp75 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_75 damp75 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_76 vdd damp76 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_76 damp76 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_77 vdd damp77 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_77 damp77 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_78 vdd damp78 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_78 damp78 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_79 vdd damp79 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_79 damp79 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_80 vdd damp80 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_80 damp80 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_81 vdd damp81 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_81 damp81 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_82 vdd damp82 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_82 damp82 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_83 vdd damp83 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_83 damp83 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_84 vdd damp84 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_84 damp84 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_85 vdd damp85 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_85 damp85 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_86 vdd damp86 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_86 damp86 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_87 vdd damp87 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_87 damp87 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_88 vdd damp88 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_88 damp88 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_89 vdd damp89 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_89 damp89 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_90 vdd damp90 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_90 damp90 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_91 vdd damp91 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_91 damp91 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_92 vdd damp92 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_92 damp92 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_93 vdd damp93 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_93 damp93 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_94 vdd damp94 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_94 damp94 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_95 vdd damp95 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_95 damp95 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_96 vdd damp96 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_96 damp96 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_97 vdd damp97 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_97 damp97 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_98 vdd damp98 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_98 damp98 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_99 vdd damp99 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_99 damp99 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_100 vdd damp100 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_100 damp100 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_101 vdd damp101 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_101 damp101 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_102 vdd damp102 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_102 damp102 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_103 vdd damp103 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_103 damp103 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_104 vdd damp104 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_104 damp104 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_105 vdd damp105 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_105 damp105 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_106 vdd damp106 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_106 damp106 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_107 vdd damp107 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_107 damp107 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_108 vdd damp108 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_108 damp108 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_109 vdd damp109 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_109 damp109 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRD_110 vdd damp110 gnd sky130_fd_pr__res_high_po w=5.73 l=3.95   $ 297 ohm
XCD_110 damp110 gnd sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends lna_decap

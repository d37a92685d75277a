v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -40 -1320 2300 -1320 {}
T {env_detector.sch  tap, follower pair and pin driver} -40 -1310 0 0 0.4 0.4 {}
L 4 -40 -1270 2300 -1270 {}
T {Every stage is open loop with no feedback amplifier, so the cell needs no stability bench.} -40 -1250 0 0 0.25 0.25 {}
T {det_en low removes every bias and opens the pin switch, so the cell draws only leakage.} -40 -1225 0 0 0.25 0.25 {}
C {ipin.sym} -20 -1180 0 0 {name=pdrain_a lab=drain_a}
C {ipin.sym} -20 -1140 0 0 {name=pdrain_b lab=drain_b}
C {ipin.sym} -20 -1100 0 0 {name=pdet_en lab=det_en}
C {opin.sym} -20 -1060 0 0 {name=ptest_pin lab=test_pin}
C {iopin.sym} -20 -1020 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -20 -980 0 0 {name=pvdrain lab=vdrain}
C {iopin.sym} -20 -940 0 0 {name=pvss lab=vss}
T {Capacitive tap and bias} 300 -1190 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 -1100 0 0 {name=Ctap_a model=cap_cmim w=8.112u l=8.112u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -1130 0 0 {name=l1 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 300 -1070 0 0 {name=l2 sig_type=std_logic lab=tap}
T {100 fF, tap at 0.38 of drain sum} 260 -1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 -1100 0 0 {name=Ctap_b model=cap_cmim w=8.112u l=8.112u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -1130 0 0 {name=l3 sig_type=std_logic lab=drain_b}
C {lab_pin.sym} 520 -1070 0 0 {name=l4 sig_type=std_logic lab=tap}
T {100 fF, matches Ctap_a} 480 -1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 740 -1100 0 0 {name=Ctap_trim model=cap_cmim w=5.099u l=5.099u m=1 spiceprefix=X}
C {lab_pin.sym} 740 -1130 0 0 {name=l5 sig_type=std_logic lab=tap}
C {lab_pin.sym} 740 -1070 0 0 {name=l6 sig_type=std_logic lab=vss}
T {pads tap to 263 fF total} 700 -1050 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 -1100 0 0 {name=Rtap_bias w=0.5u l=9.346u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -1130 0 0 {name=l7 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -1070 0 0 {name=l8 sig_type=std_logic lab=tap}
T {5 k, gate kick at enable decays in 2 ns} 920 -1050 0 0 0.15 0.15 {}
T {Second-harmonic filter} 300 -870 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 -780 0 0 {name=Rfilter_1 w=0.5u l=2.231u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -810 0 0 {name=l9 sig_type=std_logic lab=tap}
C {lab_pin.sym} 300 -750 0 0 {name=l10 sig_type=std_logic lab=filter}
T {ladder pole near f0} 260 -730 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 -780 0 0 {name=Cfilter_1 model=cap_cmim w=4.082u l=4.082u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -810 0 0 {name=l11 sig_type=std_logic lab=filter}
C {lab_pin.sym} 520 -750 0 0 {name=l12 sig_type=std_logic lab=vss}
T {ladder pole near f0} 480 -730 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 740 -780 0 0 {name=Rfilter_2 w=0.5u l=2.231u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -810 0 0 {name=l13 sig_type=std_logic lab=filter}
C {lab_pin.sym} 740 -750 0 0 {name=l14 sig_type=std_logic lab=gate}
T {second section, 2f0 cut 2x more} 700 -730 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 -780 0 0 {name=Cfilter_2 model=cap_cmim w=4.082u l=4.082u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -810 0 0 {name=l15 sig_type=std_logic lab=gate}
C {lab_pin.sym} 960 -750 0 0 {name=l16 sig_type=std_logic lab=vss}
T {with follower Cgg} 920 -730 0 0 0.15 0.15 {}
T {Follower and replica} 300 -550 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -460 0 0 {name=Mfollower w=20u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=5.3p ad=3.8p ps=32.12u pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -490 0 0 {name=l17 sig_type=std_logic lab=vdrain}
C {lab_pin.sym} 320 -430 0 0 {name=l18 sig_type=std_logic lab=follower}
C {lab_pin.sym} 280 -460 0 0 {name=l19 sig_type=std_logic lab=gate}
C {lab_pin.sym} 320 -460 0 0 {name=l20 sig_type=std_logic lab=vss}
T {hv for the 2.2 Vpp normal-mode tap, weak inversion} 260 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -460 0 0 {name=Mreplica w=20u l=0.45u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=5.3p ad=3.8p ps=32.12u pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -490 0 0 {name=l21 sig_type=std_logic lab=vdrain}
C {lab_pin.sym} 540 -430 0 0 {name=l22 sig_type=std_logic lab=replica}
C {lab_pin.sym} 500 -460 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 540 -460 0 0 {name=l24 sig_type=std_logic lab=vss}
T {matches Mfollower, no RF} 480 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 740 -460 0 0 {name=Chold_follower model=cap_cmim w=6.325u l=6.325u m=1 spiceprefix=X}
C {lab_pin.sym} 740 -490 0 0 {name=l25 sig_type=std_logic lab=follower}
C {lab_pin.sym} 740 -430 0 0 {name=l26 sig_type=std_logic lab=vss}
T {small hold, pair gates add 0.2 pF} 700 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 -460 0 0 {name=Chold_replica model=cap_cmim w=6.325u l=6.325u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -490 0 0 {name=l27 sig_type=std_logic lab=replica}
C {lab_pin.sym} 960 -430 0 0 {name=l28 sig_type=std_logic lab=vss}
T {matches Chold_follower} 920 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -460 0 0 {name=Msink_follower w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1200 -490 0 0 {name=l29 sig_type=std_logic lab=follower}
C {lab_pin.sym} 1200 -430 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -460 0 0 {name=l31 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1200 -460 0 0 {name=l32 sig_type=std_logic lab=vss}
T {20 uA sink, long for matching} 1140 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -460 0 0 {name=Msink_replica w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -490 0 0 {name=l33 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1420 -430 0 0 {name=l34 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -460 0 0 {name=l35 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1420 -460 0 0 {name=l36 sig_type=std_logic lab=vss}
T {matches Msink_follower} 1360 -410 0 0 0.15 0.15 {}
T {Bias references} 300 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 -140 0 0 {name=Rref_n w=0.5u l=67.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -170 0 0 {name=l37 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 300 -110 0 0 {name=l38 sig_type=std_logic lab=nbias}
T {fed from det_en, so off when low} 260 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -140 0 0 {name=Mref_n w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -170 0 0 {name=l39 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 -110 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -140 0 0 {name=l41 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 -140 0 0 {name=l42 sig_type=std_logic lab=vss}
T {20 uA diode for the sinks} 480 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -140 0 0 {name=Mref_p w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 -110 0 0 {name=l43 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 760 -170 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -140 0 0 {name=l45 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 760 -140 0 0 {name=l46 sig_type=std_logic lab=vdd}
T {20 uA diode for the tails} 700 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 -140 0 0 {name=Rref_p w=0.5u l=57.42u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -170 0 0 {name=l47 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 960 -110 0 0 {name=l48 sig_type=std_logic lab=enable}
T {sets the tail reference from vdd} 920 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -140 0 0 {name=Menable w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1200 -170 0 0 {name=l49 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1200 -110 0 0 {name=l50 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -140 0 0 {name=l51 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 1200 -140 0 0 {name=l52 sig_type=std_logic lab=vss}
T {enable switch, Ron small against Rref_p} 1140 -90 0 0 0.15 0.15 {}
T {Difference stage} 300 90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 180 0 0 {name=Mtail_1 w=12u l=1u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X as=2.88p ad=2.88p ps=17.44u pd=17.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 210 0 0 {name=l53 sig_type=std_logic lab=tail_1}
C {lab_pin.sym} 320 150 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 180 0 0 {name=l55 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 180 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {3x reference tail} 260 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 180 0 0 {name=Minput_a w=48u l=0.35u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=11.52p ad=9.12p ps=66.88u pd=50.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 210 0 0 {name=l57 sig_type=std_logic lab=stage_a}
C {lab_pin.sym} 540 150 0 0 {name=l58 sig_type=std_logic lab=tail_1}
C {lab_pin.sym} 500 180 0 0 {name=l59 sig_type=std_logic lab=follower}
C {lab_pin.sym} 540 180 0 0 {name=l60 sig_type=std_logic lab=tail_1}
T {pmos pair, inputs sit near 0.3 to 0.6 V} 480 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 180 0 0 {name=Minput_b w=48u l=0.35u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=11.52p ad=9.12p ps=66.88u pd=50.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 210 0 0 {name=l61 sig_type=std_logic lab=stage_b}
C {lab_pin.sym} 760 150 0 0 {name=l62 sig_type=std_logic lab=tail_1}
C {lab_pin.sym} 720 180 0 0 {name=l63 sig_type=std_logic lab=replica}
C {lab_pin.sym} 760 180 0 0 {name=l64 sig_type=std_logic lab=tail_1}
T {matches Minput_a} 700 230 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 180 0 0 {name=Rload_a w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 150 0 0 {name=l65 sig_type=std_logic lab=stage_a}
C {lab_pin.sym} 960 210 0 0 {name=l66 sig_type=std_logic lab=vss}
T {20 k, gain about 9, pole near 1.5 ns} 920 230 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1180 180 0 0 {name=Rload_b w=0.5u l=38.19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 150 0 0 {name=l67 sig_type=std_logic lab=stage_b}
C {lab_pin.sym} 1180 210 0 0 {name=l68 sig_type=std_logic lab=vss}
T {matches Rload_a} 1140 230 0 0 0.15 0.15 {}
T {Second gain stage} 300 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=Mtail_2 w=12u l=1u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X as=2.88p ad=2.88p ps=17.44u pd=17.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 530 0 0 {name=l69 sig_type=std_logic lab=tail_2}
C {lab_pin.sym} 320 470 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 500 0 0 {name=l71 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 500 0 0 {name=l72 sig_type=std_logic lab=vdd}
T {3x reference tail} 260 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 500 0 0 {name=Mgain_a w=16u l=0.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 530 0 0 {name=l73 sig_type=std_logic lab=drive}
C {lab_pin.sym} 540 470 0 0 {name=l74 sig_type=std_logic lab=tail_2}
C {lab_pin.sym} 500 500 0 0 {name=l75 sig_type=std_logic lab=stage_b}
C {lab_pin.sym} 540 500 0 0 {name=l76 sig_type=std_logic lab=tail_2}
T {small gates keep stage_a and stage_b fast} 480 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 500 0 0 {name=Mgain_b w=16u l=0.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 530 0 0 {name=l77 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 470 0 0 {name=l78 sig_type=std_logic lab=tail_2}
C {lab_pin.sym} 720 500 0 0 {name=l79 sig_type=std_logic lab=stage_a}
C {lab_pin.sym} 760 500 0 0 {name=l80 sig_type=std_logic lab=tail_2}
T {matches Mgain_a} 700 550 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 500 0 0 {name=Rload_drive w=0.5u l=49.73u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 470 0 0 {name=l81 sig_type=std_logic lab=drive}
C {lab_pin.sym} 960 530 0 0 {name=l82 sig_type=std_logic lab=vss}
T {26 k, stage gain about 2.5} 920 550 0 0 0.15 0.15 {}
T {Pin driver} 300 730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 820 0 0 {name=Mshift_source w=4u l=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 850 0 0 {name=l83 sig_type=std_logic lab=level}
C {lab_pin.sym} 320 790 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 820 0 0 {name=l85 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 820 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {reference current for the shifter} 260 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 820 0 0 {name=Mshift w=4u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 850 0 0 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 790 0 0 {name=l88 sig_type=std_logic lab=level}
C {lab_pin.sym} 500 820 0 0 {name=l89 sig_type=std_logic lab=drive}
C {lab_pin.sym} 540 820 0 0 {name=l90 sig_type=std_logic lab=level}
T {lifts drive by one Vsg for the nmos} 480 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 820 0 0 {name=Mpin_switch w=20u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.3p ad=3.8p ps=32.12u pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 850 0 0 {name=l91 sig_type=std_logic lab=supply}
C {lab_pin.sym} 760 790 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 820 0 0 {name=l93 sig_type=std_logic lab=enable}
C {lab_pin.sym} 760 820 0 0 {name=l94 sig_type=std_logic lab=vdd}
T {opens the follower supply when det_en is low} 700 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 820 0 0 {name=Mpin_follower w=60u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=13.65p ad=11.4p ps=78.64u pd=63.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 790 0 0 {name=l95 sig_type=std_logic lab=supply}
C {lab_pin.sym} 980 850 0 0 {name=l96 sig_type=std_logic lab=test_pin}
C {lab_pin.sym} 940 820 0 0 {name=l97 sig_type=std_logic lab=level}
C {lab_pin.sym} 980 820 0 0 {name=l98 sig_type=std_logic lab=vss}
T {nmos follower, pulls the pin up hard} 920 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 820 0 0 {name=Mpin_sink w=32u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=7.28p ad=6.08p ps=43.64u pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1200 790 0 0 {name=l99 sig_type=std_logic lab=test_pin}
C {lab_pin.sym} 1200 850 0 0 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 820 0 0 {name=l101 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1200 820 0 0 {name=l102 sig_type=std_logic lab=vss}
T {8x reference, 160 uA, pin tau under 5 ns} 1140 870 0 0 0.15 0.15 {}

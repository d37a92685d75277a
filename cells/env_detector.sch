v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
L 4 -40 -1640 2300 -1640 {}
T {env_detector.sch  tap, filter pair and pin driver} -40 -1630 0 0 0.4 0.4 {}
L 4 -40 -1590 2300 -1590 {}
T {Both filter corners sit near 2f0, and the high-pass is set so the follower's and the replica's 2f0 shifts nearly cancel on the drains' spectra.} -40 -1570 0 0 0.25 0.25 {}
T {The low-pass passes the f0 residual about twice as strongly as the high-pass, so the difference of the two reads the residual.} -40 -1545 0 0 0.25 0.25 {}
T {Every stage is open loop with no feedback amplifier. det_en low removes every bias and opens the pin switch.} -40 -1520 0 0 0.25 0.25 {}
C {ipin.sym} -20 -1480 0 0 {name=pdrain_a lab=drain_a}
C {ipin.sym} -20 -1440 0 0 {name=pdrain_b lab=drain_b}
C {ipin.sym} -20 -1400 0 0 {name=pdet_en lab=det_en}
C {opin.sym} -20 -1360 0 0 {name=ptest_pin lab=test_pin}
C {iopin.sym} -20 -1320 0 0 {name=pvdd lab=vdd}
C {iopin.sym} -20 -1280 0 0 {name=pvdrain lab=vdrain}
C {iopin.sym} -20 -1240 0 0 {name=pvss lab=vss}
T {Capacitive tap} 300 -1510 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 300 -1420 0 0 {name=Ctap_a model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 300 -1450 0 0 {name=l1 sig_type=std_logic lab=drain_a}
C {lab_pin.sym} 300 -1390 0 0 {name=l2 sig_type=std_logic lab=tap}
T {123 fF, tap near 0.38 of the drain sum} 260 -1370 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 -1420 0 0 {name=Ctap_b model=cap_cmim w=9u l=9u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -1450 0 0 {name=l3 sig_type=std_logic lab=drain_b}
C {lab_pin.sym} 520 -1390 0 0 {name=l4 sig_type=std_logic lab=tap}
T {matches Ctap_a} 480 -1370 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 740 -1420 0 0 {name=Rtap_bias w=0.5u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 -1450 0 0 {name=l5 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 -1390 0 0 {name=l6 sig_type=std_logic lab=tap}
T {1.7 k, gate kick at enable gone in 1 ns} 700 -1370 0 0 0.15 0.15 {}
T {Low-pass and high-pass at 2f0} 300 -1190 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 -1100 0 0 {name=Rlow w=0.5u l=2u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -1130 0 0 {name=l7 sig_type=std_logic lab=tap}
C {lab_pin.sym} 300 -1070 0 0 {name=l8 sig_type=std_logic lab=gate_low}
T {1.17 k, corner near 2f0 with Clow and the gate} 260 -1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 520 -1100 0 0 {name=Clow model=cap_cmim w=3.6u l=3.6u m=1 spiceprefix=X}
C {lab_pin.sym} 520 -1130 0 0 {name=l9 sig_type=std_logic lab=gate_low}
C {lab_pin.sym} 520 -1070 0 0 {name=l10 sig_type=std_logic lab=vss}
T {20 fF, 2f0 gain equal to the high-pass} 480 -1050 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 740 -1100 0 0 {name=Chigh model=cap_cmim w=4.9u l=4.9u m=1 spiceprefix=X}
C {lab_pin.sym} 740 -1130 0 0 {name=l11 sig_type=std_logic lab=tap}
C {lab_pin.sym} 740 -1070 0 0 {name=l12 sig_type=std_logic lab=gate_high}
T {36 fF, replica's 2f0 shift near the follower's on the drains' spectra} 700 -1050 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 -1100 0 0 {name=Rhigh w=0.5u l=0.8u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -1130 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 960 -1070 0 0 {name=l14 sig_type=std_logic lab=gate_high}
T {0.55 k, corner near 2f0, gate at vdd} 920 -1050 0 0 0.15 0.15 {}
T {Follower and replica} 300 -870 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -780 0 0 {name=Mfollower w=24u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=6.36p ad=4.56p ps=38.12u pd=25.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -810 0 0 {name=l15 sig_type=std_logic lab=vdrain}
C {lab_pin.sym} 320 -750 0 0 {name=l16 sig_type=std_logic lab=follower}
C {lab_pin.sym} 280 -780 0 0 {name=l17 sig_type=std_logic lab=gate_low}
C {lab_pin.sym} 320 -780 0 0 {name=l18 sig_type=std_logic lab=vss}
T {hv for the normal-mode tap; weak inversion for the largest A^2 shift; 24 um^2 for its offset} 260 -730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 520 -780 0 0 {name=Mreplica w=24u l=1u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=6.36p ad=4.56p ps=38.12u pd=25.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -810 0 0 {name=l19 sig_type=std_logic lab=vdrain}
C {lab_pin.sym} 540 -750 0 0 {name=l20 sig_type=std_logic lab=replica}
C {lab_pin.sym} 500 -780 0 0 {name=l21 sig_type=std_logic lab=gate_high}
C {lab_pin.sym} 540 -780 0 0 {name=l22 sig_type=std_logic lab=vss}
T {matches Mfollower, high-pass side} 480 -730 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 740 -780 0 0 {name=Chold_follower model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 740 -810 0 0 {name=l23 sig_type=std_logic lab=follower}
C {lab_pin.sym} 740 -750 0 0 {name=l24 sig_type=std_logic lab=vss}
T {30 fF: 49 fF settled too slowly, 24 fF lost separation} 700 -730 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 960 -780 0 0 {name=Chold_replica model=cap_cmim w=4.5u l=4.5u m=1 spiceprefix=X}
C {lab_pin.sym} 960 -810 0 0 {name=l25 sig_type=std_logic lab=replica}
C {lab_pin.sym} 960 -750 0 0 {name=l26 sig_type=std_logic lab=vss}
T {matches Chold_follower} 920 -730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -780 0 0 {name=Msink_follower w=2u l=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1200 -810 0 0 {name=l27 sig_type=std_logic lab=follower}
C {lab_pin.sym} 1200 -750 0 0 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -780 0 0 {name=l29 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1200 -780 0 0 {name=l30 sig_type=std_logic lab=vss}
T {4.5 uA keeps the follower in weak inversion and settles it within 30 ns at every crossed corner} 1140 -730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 -780 0 0 {name=Msink_replica w=2u l=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -810 0 0 {name=l31 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1420 -750 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 -780 0 0 {name=l33 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 1420 -780 0 0 {name=l34 sig_type=std_logic lab=vss}
T {matches Msink_follower} 1360 -730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 -780 0 0 {name=Mboost_follower w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1640 -810 0 0 {name=l249 sig_type=std_logic lab=follower}
C {lab_pin.sym} 1640 -750 0 0 {name=l250 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 -780 0 0 {name=l251 sig_type=std_logic lab=startx}
C {lab_pin.sym} 1640 -780 0 0 {name=l252 sig_type=std_logic lab=vss}
T {pulls the held node down while startx is high, off once the reference runs} 1580 -730 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1840 -780 0 0 {name=Mboost_replica w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1860 -810 0 0 {name=l253 sig_type=std_logic lab=replica}
C {lab_pin.sym} 1860 -750 0 0 {name=l254 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1820 -780 0 0 {name=l255 sig_type=std_logic lab=startx}
C {lab_pin.sym} 1860 -780 0 0 {name=l256 sig_type=std_logic lab=vss}
T {matches Mboost_follower} 1800 -730 0 0 0.15 0.15 {}
T {Bias references} 300 -550 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 -460 0 0 {name=Rref_n w=0.5u l=67.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -490 0 0 {name=l35 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 300 -430 0 0 {name=l36 sig_type=std_logic lab=nbias}
T {fed from det_en, so off when low} 260 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -460 0 0 {name=Mref_n w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -490 0 0 {name=l37 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 -430 0 0 {name=l38 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -460 0 0 {name=l39 sig_type=std_logic lab=nbias}
C {lab_pin.sym} 540 -460 0 0 {name=l40 sig_type=std_logic lab=vss}
T {20 uA diode for the sinks} 480 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -460 0 0 {name=Mref_p w=6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 -430 0 0 {name=l41 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 760 -490 0 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 -460 0 0 {name=l43 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 760 -460 0 0 {name=l44 sig_type=std_logic lab=vdd}
T {14 uA diode for the tails, W/L 12 so tails saturate at 1.08 V} 700 -410 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -460 0 0 {name=Menable w=2u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1200 -490 0 0 {name=l47 sig_type=std_logic lab=enable}
C {lab_pin.sym} 1200 -430 0 0 {name=l48 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 -460 0 0 {name=l49 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 1200 -460 0 0 {name=l50 sig_type=std_logic lab=vss}
T {inverter with Minvert, enable is det_en low} 1140 -410 0 0 0.15 0.15 {}
T {Difference stage} 300 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -140 0 0 {name=Mtail_1 w=12u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -110 0 0 {name=l51 sig_type=std_logic lab=tail_1}
C {lab_pin.sym} 320 -170 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -140 0 0 {name=l53 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 -140 0 0 {name=l54 sig_type=std_logic lab=vdd}
T {2x reference tail} 260 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -140 0 0 {name=Minput_a w=24u l=0.35u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=5.76p ad=4.56p ps=34.88u pd=26.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 -110 0 0 {name=l55 sig_type=std_logic lab=stage_a}
C {lab_pin.sym} 540 -170 0 0 {name=l56 sig_type=std_logic lab=tail_1}
C {lab_pin.sym} 500 -140 0 0 {name=l57 sig_type=std_logic lab=follower}
C {lab_pin.sym} 540 -140 0 0 {name=l58 sig_type=std_logic lab=tail_1}
T {pmos pair, inputs near 0.29 to 0.55 V, small gates} 480 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 -140 0 0 {name=Minput_b w=24u l=0.35u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X as=5.76p ad=4.56p ps=34.88u pd=26.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 -110 0 0 {name=l59 sig_type=std_logic lab=stage_b}
C {lab_pin.sym} 760 -170 0 0 {name=l60 sig_type=std_logic lab=tail_1}
C {lab_pin.sym} 720 -140 0 0 {name=l61 sig_type=std_logic lab=replica}
C {lab_pin.sym} 760 -140 0 0 {name=l62 sig_type=std_logic lab=tail_1}
T {matches Minput_a} 700 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 -140 0 0 {name=Rload_a w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 -170 0 0 {name=l63 sig_type=std_logic lab=stage_a}
C {lab_pin.sym} 960 -110 0 0 {name=l64 sig_type=std_logic lab=vss}
T {25.8 k, gain about 7, output near 0.43 V} 920 -90 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1180 -140 0 0 {name=Rload_b w=0.5u l=50u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 -170 0 0 {name=l65 sig_type=std_logic lab=stage_b}
C {lab_pin.sym} 1180 -110 0 0 {name=l66 sig_type=std_logic lab=vss}
T {matches Rload_a} 1140 -90 0 0 0.15 0.15 {}
T {Middle stage} 300 90 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 180 0 0 {name=Mtail_mid w=12u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=4.08p ad=2.28p ps=25.36u pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 210 0 0 {name=l67 sig_type=std_logic lab=tail_mid}
C {lab_pin.sym} 320 150 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 180 0 0 {name=l69 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 180 0 0 {name=l70 sig_type=std_logic lab=vdd}
T {2x reference tail} 260 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 180 0 0 {name=Mmid_a w=8u l=0.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 210 0 0 {name=l71 sig_type=std_logic lab=mid_a}
C {lab_pin.sym} 540 150 0 0 {name=l72 sig_type=std_logic lab=tail_mid}
C {lab_pin.sym} 500 180 0 0 {name=l73 sig_type=std_logic lab=stage_b}
C {lab_pin.sym} 540 180 0 0 {name=l74 sig_type=std_logic lab=tail_mid}
T {small pair, keeps stage_a and stage_b fast} 480 230 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 180 0 0 {name=Mmid_b w=8u l=0.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 210 0 0 {name=l75 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 760 150 0 0 {name=l76 sig_type=std_logic lab=tail_mid}
C {lab_pin.sym} 720 180 0 0 {name=l77 sig_type=std_logic lab=stage_a}
C {lab_pin.sym} 760 180 0 0 {name=l78 sig_type=std_logic lab=tail_mid}
T {matches Mmid_a} 700 230 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 180 0 0 {name=Rmid_a w=0.5u l=42u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 150 0 0 {name=l79 sig_type=std_logic lab=mid_a}
C {lab_pin.sym} 960 210 0 0 {name=l80 sig_type=std_logic lab=vss}
T {22 k, gain about 4, chain gain near 70 at tt so offsets stay in range} 920 230 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1180 180 0 0 {name=Rmid_b w=0.5u l=42u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1180 150 0 0 {name=l81 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 1180 210 0 0 {name=l82 sig_type=std_logic lab=vss}
T {matches Rmid_a} 1140 230 0 0 0.15 0.15 {}
T {Output gain stage} 300 410 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 500 0 0 {name=Mtail_2 w=9u l=0.5u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X as=2.16p ad=2.16p ps=13.44u pd=13.44u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 530 0 0 {name=l83 sig_type=std_logic lab=tail_2}
C {lab_pin.sym} 320 470 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 500 0 0 {name=l85 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 320 500 0 0 {name=l86 sig_type=std_logic lab=vdd}
T {1.5x reference tail} 260 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 500 0 0 {name=Mgain_a w=16u l=0.25u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 530 0 0 {name=l87 sig_type=std_logic lab=drive}
C {lab_pin.sym} 540 470 0 0 {name=l88 sig_type=std_logic lab=tail_2}
C {lab_pin.sym} 500 500 0 0 {name=l89 sig_type=std_logic lab=mid_b}
C {lab_pin.sym} 540 500 0 0 {name=l90 sig_type=std_logic lab=tail_2}
T {small gates keep mid_a and mid_b fast} 480 550 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 500 0 0 {name=Mgain_b w=16u l=0.25u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=4.24p ad=3.04p ps=26.12u pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 530 0 0 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 760 470 0 0 {name=l92 sig_type=std_logic lab=tail_2}
C {lab_pin.sym} 720 500 0 0 {name=l93 sig_type=std_logic lab=mid_a}
C {lab_pin.sym} 760 500 0 0 {name=l94 sig_type=std_logic lab=tail_2}
T {matches Mgain_a} 700 550 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 960 500 0 0 {name=Rload_drive w=0.5u l=60u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 960 470 0 0 {name=l95 sig_type=std_logic lab=drive}
C {lab_pin.sym} 960 530 0 0 {name=l96 sig_type=std_logic lab=vss}
T {31 k, stage gain about 2.5} 920 550 0 0 0.15 0.15 {}
T {Pin driver} 300 730 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 820 0 0 {name=Mshift_source w=6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 850 0 0 {name=l97 sig_type=std_logic lab=level}
C {lab_pin.sym} 320 790 0 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 820 0 0 {name=l99 sig_type=std_logic lab=pbias_shift}
C {lab_pin.sym} 320 820 0 0 {name=l100 sig_type=std_logic lab=vdd}
T {reference current for the shifter, from its own copy} 260 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 820 0 0 {name=Mshift w=8u l=0.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 850 0 0 {name=l101 sig_type=std_logic lab=vss}
C {lab_pin.sym} 540 790 0 0 {name=l102 sig_type=std_logic lab=level}
C {lab_pin.sym} 500 820 0 0 {name=l103 sig_type=std_logic lab=drive}
C {lab_pin.sym} 540 820 0 0 {name=l104 sig_type=std_logic lab=level}
T {lifts drive by one Vsg for the nmos, wide so level clears Mshift_source at ss_hot} 480 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 820 0 0 {name=Mpin_switch w=20u l=0.13u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X as=5.3p ad=3.8p ps=32.12u pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 850 0 0 {name=l105 sig_type=std_logic lab=supply}
C {lab_pin.sym} 760 790 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 820 0 0 {name=l107 sig_type=std_logic lab=enable}
C {lab_pin.sym} 760 820 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {opens the follower supply when det_en is low} 700 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 820 0 0 {name=Mpin_follower w=60u l=0.13u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=13.65p ad=11.4p ps=78.64u pd=63.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 790 0 0 {name=l109 sig_type=std_logic lab=supply}
C {lab_pin.sym} 980 850 0 0 {name=l110 sig_type=std_logic lab=test_pin}
C {lab_pin.sym} 940 820 0 0 {name=l111 sig_type=std_logic lab=level}
C {lab_pin.sym} 980 820 0 0 {name=l112 sig_type=std_logic lab=vss}
T {nmos follower, pulls the pin up hard} 920 870 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 820 0 0 {name=Mpin_sink w=32u l=1u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X as=7.28p ad=6.08p ps=43.64u pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1200 790 0 0 {name=l113 sig_type=std_logic lab=test_pin}
C {lab_pin.sym} 1200 850 0 0 {name=l114 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 820 0 0 {name=l115 sig_type=std_logic lab=nbias_pin}
C {lab_pin.sym} 1200 820 0 0 {name=l116 sig_type=std_logic lab=vss}
T {8x its own reference, 160 uA, pin tau under 5 ns} 1140 870 0 0 0.15 0.15 {}
T {Constant-gm reference} 300 1000 0 0 0.3 0.3 {}
T {Mcore_p2 is four times Mcore_p1 at the same current, so I Rcore is near n U_T ln 4 and the pairs' gm tracks 1/Rcore.} 300 1045 0 0 0.25 0.25 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1150 0 0 {name=Mcore_p1 w=8u l=0.25u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X as=2.72p ad=1.52p ps=17.36u pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1180 0 0 {name=l201 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 320 1120 0 0 {name=l202 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1150 0 0 {name=l203 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 320 1150 0 0 {name=l204 sig_type=std_logic lab=vdd}
T {gm/id of Minput_a at every corner, short for a fast start} 260 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 1150 0 0 {name=Mcore_p2 w=32u l=0.25u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X as=7.28p ad=6.08p ps=43.64u pd=35.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1180 0 0 {name=l205 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 540 1120 0 0 {name=l206 sig_type=std_logic lab=core_source}
C {lab_pin.sym} 500 1150 0 0 {name=l207 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 540 1150 0 0 {name=l208 sig_type=std_logic lab=core_source}
T {4x Mcore_p1, own well so ln 4 holds} 480 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 740 1150 0 0 {name=Rcore w=0.5u l=24u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 740 1120 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1180 0 0 {name=l210 sig_type=std_logic lab=core_source}
T {12.5 k, 6.9 uA at tt} 700 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1150 0 0 {name=Mcore_n1 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1120 0 0 {name=l211 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 980 1180 0 0 {name=l212 sig_type=std_logic lab=vss}
C {lab_pin.sym} 940 1150 0 0 {name=l213 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 980 1150 0 0 {name=l214 sig_type=std_logic lab=vss}
T {1:1 mirror closing the loop} 920 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 1150 0 0 {name=Mcore_n2 w=1u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1200 1120 0 0 {name=l215 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 1200 1180 0 0 {name=l216 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1160 1150 0 0 {name=l217 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 1200 1150 0 0 {name=l218 sig_type=std_logic lab=vss}
T {matches Mcore_n1} 1140 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1150 0 0 {name=Mcopy w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1120 0 0 {name=l219 sig_type=std_logic lab=pbias}
C {lab_pin.sym} 1420 1180 0 0 {name=l220 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1150 0 0 {name=l221 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 1420 1150 0 0 {name=l222 sig_type=std_logic lab=vss}
T {2x the core current into Mref_p} 1360 1200 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 1400 0 0 {name=Mpower w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 1430 0 0 {name=l223 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 320 1370 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 1400 0 0 {name=l225 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 320 1400 0 0 {name=l226 sig_type=std_logic lab=vdd}
T {holds pcore at vdd while det_en is low, minimum size} 260 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1400 0 0 {name=Mground w=1u l=0.13u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1370 0 0 {name=l227 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 540 1430 0 0 {name=l228 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1400 0 0 {name=l229 sig_type=std_logic lab=enable}
C {lab_pin.sym} 540 1400 0 0 {name=l230 sig_type=std_logic lab=vss}
T {holds ncore at vss while det_en is low, minimum size} 480 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 1400 0 0 {name=Minvert w=1u l=0.13u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 1430 0 0 {name=l231 sig_type=std_logic lab=enable}
C {lab_pin.sym} 760 1370 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 1400 0 0 {name=l233 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 760 1400 0 0 {name=l234 sig_type=std_logic lab=vdd}
T {pulls enable to vdd while det_en is low, minimum size} 700 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1400 0 0 {name=Mstart_up w=0.5u l=10u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1430 0 0 {name=l235 sig_type=std_logic lab=startx}
C {lab_pin.sym} 980 1370 0 0 {name=l236 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 940 1400 0 0 {name=l237 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 1400 0 0 {name=l238 sig_type=std_logic lab=vdd}
T {1 to 3 uA from det_en, none when det_en is low} 920 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1180 1400 0 0 {name=Ckick model=cap_cmim w=5u l=5u m=1 spiceprefix=X}
C {lab_pin.sym} 1180 1370 0 0 {name=l239 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 1180 1430 0 0 {name=l240 sig_type=std_logic lab=startx}
T {37 fF, lifts startx on the det_en edge} 1140 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1400 0 0 {name=Mstart_sense w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 1370 0 0 {name=l241 sig_type=std_logic lab=startx}
C {lab_pin.sym} 1420 1430 0 0 {name=l242 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1380 1400 0 0 {name=l243 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 1420 1400 0 0 {name=l244 sig_type=std_logic lab=vss}
T {sinks 2x the core current, so startx falls once it runs} 1360 1450 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1620 1400 0 0 {name=Mstart w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1640 1370 0 0 {name=l245 sig_type=std_logic lab=pcore}
C {lab_pin.sym} 1640 1430 0 0 {name=l246 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 1400 0 0 {name=l247 sig_type=std_logic lab=startx}
C {lab_pin.sym} 1640 1400 0 0 {name=l248 sig_type=std_logic lab=vss}
T {pulls pcore down until the core runs} 1580 1450 0 0 0.15 0.15 {}
T {Separate references for the pin sink and the level shifter} 300 1560 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 300 1650 0 0 {name=Rref_pin w=0.5u l=67.04u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1620 0 0 {name=l257 sig_type=std_logic lab=det_en}
C {lab_pin.sym} 300 1680 0 0 {name=l258 sig_type=std_logic lab=nbias_pin}
T {matches Rref_n; the pin's slew couples into this node, not into nbias} 260 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 1650 0 0 {name=Mref_pin w=4u l=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 540 1620 0 0 {name=l259 sig_type=std_logic lab=nbias_pin}
C {lab_pin.sym} 540 1680 0 0 {name=l260 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 1650 0 0 {name=l261 sig_type=std_logic lab=nbias_pin}
C {lab_pin.sym} 540 1650 0 0 {name=l262 sig_type=std_logic lab=vss}
T {20 uA diode for the pin sink, matches Mref_n} 480 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 1650 0 0 {name=Mcopy_shift w=2u l=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 760 1620 0 0 {name=l263 sig_type=std_logic lab=pbias_shift}
C {lab_pin.sym} 760 1680 0 0 {name=l264 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 1650 0 0 {name=l265 sig_type=std_logic lab=ncore}
C {lab_pin.sym} 760 1650 0 0 {name=l266 sig_type=std_logic lab=vss}
T {matches Mcopy, so the level's slew stays off pbias} 700 1700 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1650 0 0 {name=Mref_pshift w=6u l=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=2.04p ad=2.04p ps=12.68u pd=12.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 980 1680 0 0 {name=l267 sig_type=std_logic lab=pbias_shift}
C {lab_pin.sym} 980 1620 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 940 1650 0 0 {name=l269 sig_type=std_logic lab=pbias_shift}
C {lab_pin.sym} 980 1650 0 0 {name=l270 sig_type=std_logic lab=vdd}
T {matches Mref_p} 920 1700 0 0 0.15 0.15 {}

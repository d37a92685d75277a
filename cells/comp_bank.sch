v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {----------------------------------------------------------------------------
comp_bank.sch  5-bit compensation capacitor bank on one drain
----------------------------------------------------------------------------} 0 -700 0 0 0.3 0.3 {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=drain}
C {ipin.sym} 0 -350 0 0 {name=p2 lab=word[4:0]}
C {iopin.sym} 0 -300 0 0 {name=p3 lab=vdd}
C {iopin.sym} 0 -250 0 0 {name=p4 lab=vdrain}
C {iopin.sym} 0 -200 0 0 {name=p5 lab=vss}
T {bit 0} 3900 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -300 0 0 {name=Minput_p0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3920 -270 0 0 {name=l1 sig_type=std_logic lab=word_n0}
C {lab_pin.sym} 3920 -330 0 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3880 -300 0 0 {name=l3 sig_type=std_logic lab=word[0]}
C {lab_pin.sym} 3920 -300 0 0 {name=l4 sig_type=std_logic lab=vdd}
T {light load, one small hv gate pair} 3980 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 -200 0 0 {name=Minput_n0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3920 -230 0 0 {name=l5 sig_type=std_logic lab=word_n0}
C {lab_pin.sym} 3920 -170 0 0 {name=l6 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3880 -200 0 0 {name=l7 sig_type=std_logic lab=word[0]}
C {lab_pin.sym} 3920 -200 0 0 {name=l8 sig_type=std_logic lab=vss}
T {light load, one small hv gate pair} 3980 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4200 -300 0 0 {name=Mdrive_p0 l=0.4u w=2u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 -270 0 0 {name=l9 sig_type=std_logic lab=drive0}
C {lab_pin.sym} 4220 -330 0 0 {name=l10 sig_type=std_logic lab=vdrain}
C {lab_pin.sym} 4180 -300 0 0 {name=l11 sig_type=std_logic lab=word_n0}
C {lab_pin.sym} 4220 -300 0 0 {name=l12 sig_type=std_logic lab=vdrain}
T {vdd on its gate leaves it off, Ron under Rgate} 4280 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 -100 0 0 {name=Mdrive_n0 l=0.45u w=2u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4220 -130 0 0 {name=l13 sig_type=std_logic lab=drive0}
C {lab_pin.sym} 4220 -70 0 0 {name=l14 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4180 -100 0 0 {name=l15 sig_type=std_logic lab=word_n0}
C {lab_pin.sym} 4220 -100 0 0 {name=l16 sig_type=std_logic lab=vss}
T {Ron under Rgate with vdd on its gate at ss_cold} 4280 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 4500 -300 0 0 {name=Cbit0 model=cap_cmim w=4.787e-6 l=4.787e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4500 -330 0 0 {name=l17 sig_type=std_logic lab=drain}
C {lab_pin.sym} 4500 -270 0 0 {name=l18 sig_type=std_logic lab=plate0}
T {35 fF for a 21.7 fF step at ratio 2.63} 4580 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 0 0 0 {name=Mswitch0 l=0.45u w=59.2u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X as=12.36p ad=11.25p ps=73.28u pd=65.28u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 4520 -30 0 0 {name=l19 sig_type=std_logic lab=plate0}
C {lab_pin.sym} 4520 30 0 0 {name=l20 sig_type=std_logic lab=vss}
C {lab_pin.sym} 4480 0 0 0 {name=l21 sig_type=std_logic lab=gate0}
C {lab_pin.sym} 4520 0 0 0 {name=l22 sig_type=std_logic lab=vss}
T {16 fingers, less Coff per um offsets the pull-up's capacitance} 4580 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 4200 200 0 0 {name=Rgate0 w=0.5e-6 l=26.78e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 170 0 0 {name=l23 sig_type=std_logic lab=drive0}
C {lab_pin.sym} 4200 230 0 0 {name=l24 sig_type=std_logic lab=gate0}
T {13.9 kohm, 28 kohm a unit, floats the off gate at RF} 4280 180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 4500 200 0 0 {name=Rpull0 w=0.5e-6 l=38.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4500 170 0 0 {name=l25 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 4500 230 0 0 {name=l26 sig_type=std_logic lab=plate0}
T {20 kohm, lower adds loss, higher adds plate capacitance} 4580 180 0 0 0.15 0.15 {}
T {bit 1} 3000 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -300 0 0 {name=Minput_p1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -270 0 0 {name=l27 sig_type=std_logic lab=word_n1}
C {lab_pin.sym} 3020 -330 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2980 -300 0 0 {name=l29 sig_type=std_logic lab=word[1]}
C {lab_pin.sym} 3020 -300 0 0 {name=l30 sig_type=std_logic lab=vdd}
T {light load, one small hv gate pair} 3080 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 -200 0 0 {name=Minput_n1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3020 -230 0 0 {name=l31 sig_type=std_logic lab=word_n1}
C {lab_pin.sym} 3020 -170 0 0 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2980 -200 0 0 {name=l33 sig_type=std_logic lab=word[1]}
C {lab_pin.sym} 3020 -200 0 0 {name=l34 sig_type=std_logic lab=vss}
T {light load, one small hv gate pair} 3080 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3300 -300 0 0 {name=Mdrive_p1 l=0.4u w=4u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 -270 0 0 {name=l35 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 3320 -330 0 0 {name=l36 sig_type=std_logic lab=vdrain}
C {lab_pin.sym} 3280 -300 0 0 {name=l37 sig_type=std_logic lab=word_n1}
C {lab_pin.sym} 3320 -300 0 0 {name=l38 sig_type=std_logic lab=vdrain}
T {vdd on its gate leaves it off, Ron under Rgate} 3380 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 -100 0 0 {name=Mdrive_n1 l=0.45u w=4u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3320 -130 0 0 {name=l39 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 3320 -70 0 0 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3280 -100 0 0 {name=l41 sig_type=std_logic lab=word_n1}
C {lab_pin.sym} 3320 -100 0 0 {name=l42 sig_type=std_logic lab=vss}
T {Ron under Rgate with vdd on its gate at ss_cold} 3380 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 3600 -300 0 0 {name=Cbit1 model=cap_cmim w=6.783e-6 l=6.783e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3600 -330 0 0 {name=l43 sig_type=std_logic lab=drain}
C {lab_pin.sym} 3600 -270 0 0 {name=l44 sig_type=std_logic lab=plate1}
T {69 fF for a 43.4 fF step at ratio 2.63} 3680 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 0 0 0 {name=Mswitch1 l=0.45u w=30.05u ng=4 m=4 model=sg13_hv_nmos spiceprefix=X as=7.963p ad=5.71p ps=47.2u pd=31.57u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3620 -30 0 0 {name=l45 sig_type=std_logic lab=plate1}
C {lab_pin.sym} 3620 30 0 0 {name=l46 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 0 0 0 {name=l47 sig_type=std_logic lab=gate1}
C {lab_pin.sym} 3620 0 0 0 {name=l48 sig_type=std_logic lab=vss}
T {Ron Coff 1.8 ps at ss_hot, ratio 2.63 holds Q over 20} 3680 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3300 200 0 0 {name=Rgate1 w=0.5e-6 l=13.25e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 170 0 0 {name=l49 sig_type=std_logic lab=drive1}
C {lab_pin.sym} 3300 230 0 0 {name=l50 sig_type=std_logic lab=gate1}
T {6.95 kohm, 28 kohm a unit, floats the off gate at RF} 3380 180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 3600 200 0 0 {name=Rpull1 w=0.5e-6 l=28.92e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 170 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 3600 230 0 0 {name=l52 sig_type=std_logic lab=plate1}
T {15 kohm, half the capacitance of 30 kohm on a small plate} 3680 180 0 0 0.15 0.15 {}
T {bit 2} 2100 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -300 0 0 {name=Minput_p2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -270 0 0 {name=l53 sig_type=std_logic lab=word_n2}
C {lab_pin.sym} 2120 -330 0 0 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2080 -300 0 0 {name=l55 sig_type=std_logic lab=word[2]}
C {lab_pin.sym} 2120 -300 0 0 {name=l56 sig_type=std_logic lab=vdd}
T {light load, one small hv gate pair} 2180 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 -200 0 0 {name=Minput_n2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.17p ad=0.17p ps=1.68u pd=1.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2120 -230 0 0 {name=l57 sig_type=std_logic lab=word_n2}
C {lab_pin.sym} 2120 -170 0 0 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2080 -200 0 0 {name=l59 sig_type=std_logic lab=word[2]}
C {lab_pin.sym} 2120 -200 0 0 {name=l60 sig_type=std_logic lab=vss}
T {light load, one small hv gate pair} 2180 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2400 -300 0 0 {name=Mdrive_p2 l=0.4u w=8u ng=1 m=1 model=sg13_hv_pmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 -270 0 0 {name=l61 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 2420 -330 0 0 {name=l62 sig_type=std_logic lab=vdrain}
C {lab_pin.sym} 2380 -300 0 0 {name=l63 sig_type=std_logic lab=word_n2}
C {lab_pin.sym} 2420 -300 0 0 {name=l64 sig_type=std_logic lab=vdrain}
T {vdd on its gate leaves it off, Ron under Rgate} 2480 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 -100 0 0 {name=Mdrive_n2 l=0.45u w=8u ng=1 m=1 model=sg13_hv_nmos spiceprefix=X as=2.72p ad=2.72p ps=16.68u pd=16.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2420 -130 0 0 {name=l65 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 2420 -70 0 0 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2380 -100 0 0 {name=l67 sig_type=std_logic lab=word_n2}
C {lab_pin.sym} 2420 -100 0 0 {name=l68 sig_type=std_logic lab=vss}
T {Ron under Rgate with vdd on its gate at ss_cold} 2480 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 2700 -300 0 0 {name=Cbit2 model=cap_cmim w=9.604e-6 l=9.604e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 -330 0 0 {name=l69 sig_type=std_logic lab=drain}
C {lab_pin.sym} 2700 -270 0 0 {name=l70 sig_type=std_logic lab=plate2}
T {139 fF for a 86.8 fF step at ratio 2.63} 2780 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 0 0 0 {name=Mswitch2 l=0.45u w=30.05u ng=4 m=8 model=sg13_hv_nmos spiceprefix=X as=7.963p ad=5.71p ps=47.2u pd=31.57u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2720 -30 0 0 {name=l71 sig_type=std_logic lab=plate2}
C {lab_pin.sym} 2720 30 0 0 {name=l72 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2680 0 0 0 {name=l73 sig_type=std_logic lab=gate2}
C {lab_pin.sym} 2720 0 0 0 {name=l74 sig_type=std_logic lab=vss}
T {Ron Coff 1.8 ps at ss_hot, ratio 2.63 holds Q over 20} 2780 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2400 200 0 0 {name=Rgate2 w=1e-6 l=13.18e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 170 0 0 {name=l75 sig_type=std_logic lab=drive2}
C {lab_pin.sym} 2400 230 0 0 {name=l76 sig_type=std_logic lab=gate2}
T {3.48 kohm, 28 kohm a unit, floats the off gate at RF} 2480 180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 2700 200 0 0 {name=Rpull2 w=0.5e-6 l=58.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2700 170 0 0 {name=l77 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2700 230 0 0 {name=l78 sig_type=std_logic lab=plate2}
T {30 kohm rests the off plate at vdd} 2780 180 0 0 0.15 0.15 {}
T {bit 3} 1200 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -300 0 0 {name=Minput_p3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -270 0 0 {name=l79 sig_type=std_logic lab=word_n3}
C {lab_pin.sym} 1220 -330 0 0 {name=l80 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1180 -300 0 0 {name=l81 sig_type=std_logic lab=word[3]}
C {lab_pin.sym} 1220 -300 0 0 {name=l82 sig_type=std_logic lab=vdd}
T {twice as wide for 24 um of hv gate} 1280 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=Minput_n3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.34p ad=0.34p ps=2.68u pd=2.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1220 -230 0 0 {name=l83 sig_type=std_logic lab=word_n3}
C {lab_pin.sym} 1220 -170 0 0 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1180 -200 0 0 {name=l85 sig_type=std_logic lab=word[3]}
C {lab_pin.sym} 1220 -200 0 0 {name=l86 sig_type=std_logic lab=vss}
T {twice as wide for 24 um of hv gate} 1280 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=Mdrive_p3 l=0.4u w=16u ng=2 m=1 model=sg13_hv_pmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -270 0 0 {name=l87 sig_type=std_logic lab=drive3}
C {lab_pin.sym} 1520 -330 0 0 {name=l88 sig_type=std_logic lab=vdrain}
C {lab_pin.sym} 1480 -300 0 0 {name=l89 sig_type=std_logic lab=word_n3}
C {lab_pin.sym} 1520 -300 0 0 {name=l90 sig_type=std_logic lab=vdrain}
T {vdd on its gate leaves it off, Ron under Rgate} 1580 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 -100 0 0 {name=Mdrive_n3 l=0.45u w=16u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X as=5.44p ad=3.04p ps=33.36u pd=16.76u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -130 0 0 {name=l91 sig_type=std_logic lab=drive3}
C {lab_pin.sym} 1520 -70 0 0 {name=l92 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 -100 0 0 {name=l93 sig_type=std_logic lab=word_n3}
C {lab_pin.sym} 1520 -100 0 0 {name=l94 sig_type=std_logic lab=vss}
T {Ron under Rgate with vdd on its gate at ss_cold} 1580 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -300 0 0 {name=Cbit3 model=cap_cmim w=13.57e-6 l=13.57e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -330 0 0 {name=l95 sig_type=std_logic lab=drain}
C {lab_pin.sym} 1800 -270 0 0 {name=l96 sig_type=std_logic lab=plate3}
T {278 fF for a 173.6 fF step at ratio 2.63} 1880 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 0 0 0 {name=Mswitch3 l=0.45u w=30.05u ng=4 m=16 model=sg13_hv_nmos spiceprefix=X as=7.963p ad=5.71p ps=47.2u pd=31.57u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1820 -30 0 0 {name=l97 sig_type=std_logic lab=plate3}
C {lab_pin.sym} 1820 30 0 0 {name=l98 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=l99 sig_type=std_logic lab=gate3}
C {lab_pin.sym} 1820 0 0 0 {name=l100 sig_type=std_logic lab=vss}
T {Ron Coff 1.8 ps at ss_hot, ratio 2.63 holds Q over 20} 1880 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1500 200 0 0 {name=Rgate3 w=1e-6 l=6.453e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 170 0 0 {name=l101 sig_type=std_logic lab=drive3}
C {lab_pin.sym} 1500 230 0 0 {name=l102 sig_type=std_logic lab=gate3}
T {1.74 kohm, 28 kohm a unit, floats the off gate at RF} 1580 180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 1800 200 0 0 {name=Rpull3 w=0.5e-6 l=58.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 170 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1800 230 0 0 {name=l104 sig_type=std_logic lab=plate3}
T {30 kohm rests the off plate at vdd} 1880 180 0 0 0.15 0.15 {}
T {bit 4} 300 -480 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -300 0 0 {name=Minput_p4 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X as=1.36p ad=1.36p ps=8.68u pd=8.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -270 0 0 {name=l105 sig_type=std_logic lab=word_n4}
C {lab_pin.sym} 320 -330 0 0 {name=l106 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 280 -300 0 0 {name=l107 sig_type=std_logic lab=word[4]}
C {lab_pin.sym} 320 -300 0 0 {name=l108 sig_type=std_logic lab=vdd}
T {four times as wide for 48 um of hv gate} 380 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -200 0 0 {name=Minput_n4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X as=0.68p ad=0.68p ps=4.68u pd=4.68u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 320 -230 0 0 {name=l109 sig_type=std_logic lab=word_n4}
C {lab_pin.sym} 320 -170 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 -200 0 0 {name=l111 sig_type=std_logic lab=word[4]}
C {lab_pin.sym} 320 -200 0 0 {name=l112 sig_type=std_logic lab=vss}
T {four times as wide for 48 um of hv gate} 380 -220 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -300 0 0 {name=Mdrive_p4 l=0.4u w=32u ng=4 m=1 model=sg13_hv_pmos spiceprefix=X as=8.48p ad=6.08p ps=50.12u pd=33.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -270 0 0 {name=l113 sig_type=std_logic lab=drive4}
C {lab_pin.sym} 620 -330 0 0 {name=l114 sig_type=std_logic lab=vdrain}
C {lab_pin.sym} 580 -300 0 0 {name=l115 sig_type=std_logic lab=word_n4}
C {lab_pin.sym} 620 -300 0 0 {name=l116 sig_type=std_logic lab=vdrain}
T {vdd on its gate leaves it off, Ron under Rgate} 680 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 -100 0 0 {name=Mdrive_n4 l=0.45u w=32u ng=4 m=1 model=sg13_hv_nmos spiceprefix=X as=8.48p ad=6.08p ps=50.12u pd=33.52u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 620 -130 0 0 {name=l117 sig_type=std_logic lab=drive4}
C {lab_pin.sym} 620 -70 0 0 {name=l118 sig_type=std_logic lab=vss}
C {lab_pin.sym} 580 -100 0 0 {name=l119 sig_type=std_logic lab=word_n4}
C {lab_pin.sym} 620 -100 0 0 {name=l120 sig_type=std_logic lab=vss}
T {Ron under Rgate with vdd on its gate at ss_cold} 680 -120 0 0 0.15 0.15 {}
C {sg13g2_pr/cap_cmim.sym} 900 -300 0 0 {name=Cbit4 model=cap_cmim w=19.19e-6 l=19.19e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 -330 0 0 {name=l121 sig_type=std_logic lab=drain}
C {lab_pin.sym} 900 -270 0 0 {name=l122 sig_type=std_logic lab=plate4}
T {556 fF for a 347.2 fF step at ratio 2.63} 980 -320 0 0 0.15 0.15 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 0 0 0 {name=Mswitch4 l=0.45u w=30.05u ng=4 m=32 model=sg13_hv_nmos spiceprefix=X as=7.963p ad=5.71p ps=47.2u pd=31.57u format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 920 -30 0 0 {name=l123 sig_type=std_logic lab=plate4}
C {lab_pin.sym} 920 30 0 0 {name=l124 sig_type=std_logic lab=vss}
C {lab_pin.sym} 880 0 0 0 {name=l125 sig_type=std_logic lab=gate4}
C {lab_pin.sym} 920 0 0 0 {name=l126 sig_type=std_logic lab=vss}
T {Ron Coff 1.8 ps at ss_hot, ratio 2.63 holds Q over 20} 980 -20 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 600 200 0 0 {name=Rgate4 w=1e-6 l=3.091e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 170 0 0 {name=l127 sig_type=std_logic lab=drive4}
C {lab_pin.sym} 600 230 0 0 {name=l128 sig_type=std_logic lab=gate4}
T {0.869 kohm, 28 kohm a unit, floats the off gate at RF} 680 180 0 0 0.15 0.15 {}
C {sg13g2_pr/rppd.sym} 900 200 0 0 {name=Rpull4 w=0.5e-6 l=58.11e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 170 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 900 230 0 0 {name=l130 sig_type=std_logic lab=plate4}
T {30 kohm rests the off plate at vdd} 980 180 0 0 0.15 0.15 {}

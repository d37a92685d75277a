v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_replica  gate and cascode bias of the PA units} 0 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=gate_a}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=gate_b}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vcas}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdrain}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
T {Unit replica at iref} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=MRH1 l=0.45u w=48u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.92p ad=9.12p ps=63.64u pd=51.04u}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=vcas}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=rep_mid}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
T {one PA unit cascode} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MRL1 l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=rep_mid}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=vss}
T {one PA unit, 10 uA sets the threshold bias} 60 -320 0 0 0.2 0.2 {}
T {Times-ten copy into the pmos mirror} 400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=MMH l=0.45u w=480u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=93p ad=91.2p ps=523u pd=510.4u}
C {lab_pin.sym} 420 -430 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=vcas}
C {lab_pin.sym} 420 -370 0 1 {name=l11 lab=copy_mid}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=vss}
T {ten unit cascodes} 460 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MML l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=39.5p ad=38p ps=225.8u pd=215.2u}
C {lab_pin.sym} 420 -330 0 1 {name=l13 lab=copy_mid}
C {lab_pin.sym} 380 -300 0 0 {name=l14 lab=iref}
C {lab_pin.sym} 420 -270 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 420 -300 0 1 {name=l16 lab=vss}
T {ten units, 100 uA} 460 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=MPD l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 420 -130 0 1 {name=l17 lab=mirror}
C {lab_pin.sym} 380 -160 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 420 -190 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 420 -160 0 1 {name=l20 lab=vdd}
T {pmos diode, long L for headroom at 1.08 V} 460 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MPS l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 420 -30 0 1 {name=l21 lab=vbias}
C {lab_pin.sym} 380 -60 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 420 -90 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=l24 lab=vdd}
T {matches the diode, 100 uA into the bias replica} 460 -80 0 0 0.2 0.2 {}
T {Low-impedance bias replica} 800 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -400 0 0 {name=MBH l=0.45u w=480u ng=80 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=93p ad=91.2p ps=523u pd=510.4u}
C {lab_pin.sym} 820 -430 0 1 {name=l25 lab=vbias}
C {lab_pin.sym} 780 -400 0 0 {name=l26 lab=vcas}
C {lab_pin.sym} 820 -370 0 1 {name=l27 lab=bias_mid}
C {lab_pin.sym} 820 -400 0 1 {name=l28 lab=vss}
T {ten unit cascodes} 860 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MBL l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=39.5p ad=38p ps=225.8u pd=215.2u}
C {lab_pin.sym} 820 -330 0 1 {name=l29 lab=bias_mid}
C {lab_pin.sym} 780 -300 0 0 {name=l30 lab=vbias}
C {lab_pin.sym} 820 -270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 820 -300 0 1 {name=l32 lab=vss}
T {ten units at unit density, 1/gm near 400 ohm so enable steps settle} 860 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -300 0 0 {name=CBIAS model=cap_cmim w=40e-6 l=40e-6 m=4 spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 1 {name=l33 lab=vbias}
C {lab_pin.sym} 1100 -270 0 1 {name=l34 lab=vss}
T {10 pF: 6.5 ohm at 2.44 GHz between the gate feeds} 1130 -320 0 0 0.2 0.2 {}
T {Gate feeds} 800 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=RFA w=2e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -130 0 1 {name=l35 lab=vbias}
C {lab_pin.sym} 800 -70 0 1 {name=l36 lab=gate_a}
T {1.2 kohm: 2.2 ns with 1.85 pF on the gate} 830 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -100 0 0 {name=RFB w=2e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 -130 0 1 {name=l37 lab=vbias}
C {lab_pin.sym} 1000 -70 0 1 {name=l38 lab=gate_b}
T {as RFA} 1030 -120 0 0 0.2 0.2 {}
T {Cascode bias} 1300 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1300 -400 0 0 {name=RCAS w=5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -430 0 1 {name=l39 lab=vdrain}
C {lab_pin.sym} 1300 -370 0 1 {name=l40 lab=vcas}
T {200 ohm, no DC current} 1330 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=CCAS model=cap_cmim w=40e-6 l=40e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 1 {name=l41 lab=vcas}
C {lab_pin.sym} 1300 -270 0 1 {name=l42 lab=vss}
T {20 pF holds the cascode gates against 0.5 pF of Cgd} 1330 -320 0 0 0.2 0.2 {}

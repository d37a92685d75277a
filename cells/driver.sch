v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {------------------------------------------------------------
driver.sch  gate driver of one PA branch
------------------------------------------------------------} -400 -900 0 0 0.3 0.3 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=rf}
C {ipin.sym} -400 -560 0 0 {name=p2 lab=en}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=unit0_n}
C {ipin.sym} -400 -520 0 0 {name=p4 lab=unit1_n}
C {ipin.sym} -400 -500 0 0 {name=p5 lab=unit2_n}
C {ipin.sym} -400 -480 0 0 {name=p6 lab=unit3_n}
C {opin.sym} -400 -460 0 0 {name=p7 lab=gate0}
C {opin.sym} -400 -440 0 0 {name=p8 lab=gate1}
C {opin.sym} -400 -420 0 0 {name=p9 lab=gate2}
C {opin.sym} -400 -400 0 0 {name=p10 lab=gate3}
C {opin.sym} -400 -380 0 0 {name=p11 lab=gate4}
C {iopin.sym} -400 -360 0 0 {name=p12 lab=vbias}
C {iopin.sym} -400 -340 0 0 {name=p13 lab=gbias1}
C {iopin.sym} -400 -320 0 0 {name=p14 lab=gbias2}
C {iopin.sym} -400 -300 0 0 {name=p15 lab=gbias3}
C {iopin.sym} -400 -280 0 0 {name=p16 lab=gbias4}
C {iopin.sym} -400 -260 0 0 {name=p17 lab=vdd}
C {iopin.sym} -400 -240 0 0 {name=p18 lab=vss}
C {iopin.sym} -400 -220 0 0 {name=p19 lab=vswing}
T {Input buffer} 0 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 0 -500 0 0 {name=CIN
model=cap_cmim
w=16.3e-6
l=16.3e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 0 -530 0 0 {name=l6 sig_type=std_logic lab=rf}
C {lab_pin.sym} 0 -470 0 0 {name=l7 sig_type=std_logic lab=bin}
T {0.40 pF, several times the buffer input, keeps 0.4 Vpp drive} 60 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -300 0 0 {name=RFB
w=0.5e-6
l=20e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 0 -330 0 0 {name=l8 sig_type=std_logic lab=buf}
C {lab_pin.sym} 0 -270 0 0 {name=l9 sig_type=std_logic lab=bin}
T {10.5 kohm, light load on buf, bias settles in ns} 60 -310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -560 0 0 {name=MPB
l=0.26u
w=24u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=6.36p
ad=4.56p
ps=38.12u
pd=25.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -530 0 0 {name=l10 sig_type=std_logic lab=buf}
C {lab_pin.sym} 420 -590 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 -560 0 0 {name=l12 sig_type=std_logic lab=bin}
C {lab_pin.sym} 420 -560 0 0 {name=l13 sig_type=std_logic lab=vdd}
T {2x MNB, trip near vdd/2} 460 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -400 0 0 {name=MNB
l=0.26u
w=12u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=4.08p
ad=2.28p
ps=25.36u
pd=12.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 -430 0 0 {name=l14 sig_type=std_logic lab=buf}
C {lab_pin.sym} 420 -370 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 -400 0 0 {name=l16 sig_type=std_logic lab=bin}
C {lab_pin.sym} 420 -400 0 0 {name=l17 sig_type=std_logic lab=vss}
T {gain at 0.4 Vpp drive at ss_hot, l 0.26u for delay matching} 460 -410 0 0 0.2 0.2 {}
T {Enable gate} 1000 -700 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -560 0 0 {name=MPNA
l=0.2u
w=14u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=4.76p
ad=2.66p
ps=29.36u
pd=14.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -530 0 0 {name=l18 sig_type=std_logic lab=nand}
C {lab_pin.sym} 1020 -590 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 980 -560 0 0 {name=l20 sig_type=std_logic lab=buf}
C {lab_pin.sym} 1020 -560 0 0 {name=l21 sig_type=std_logic lab=vdd}
T {14u, NAND trip at the buffer mean, duty near 50 %} 1060 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -560 0 0 {name=MPNE
l=0.2u
w=14u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=4.76p
ad=2.66p
ps=29.36u
pd=14.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1420 -530 0 0 {name=l22 sig_type=std_logic lab=nand}
C {lab_pin.sym} 1420 -590 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1380 -560 0 0 {name=l24 sig_type=std_logic lab=en}
C {lab_pin.sym} 1420 -560 0 0 {name=l25 sig_type=std_logic lab=vdd}
T {14u, NAND trip at the buffer mean, duty near 50 %} 1460 -570 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -400 0 0 {name=MNNA
l=0.2u
w=9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.06p
ad=3.06p
ps=18.68u
pd=18.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -430 0 0 {name=l26 sig_type=std_logic lab=nand}
C {lab_pin.sym} 1020 -370 0 0 {name=l27 sig_type=std_logic lab=nstack}
C {lab_pin.sym} 980 -400 0 0 {name=l28 sig_type=std_logic lab=buf}
C {lab_pin.sym} 1020 -400 0 0 {name=l29 sig_type=std_logic lab=vss}
T {9u each, l 0.2u for delay matching} 1060 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -280 0 0 {name=MNNE
l=0.2u
w=9u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=3.06p
ad=3.06p
ps=18.68u
pd=18.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1020 -310 0 0 {name=l30 sig_type=std_logic lab=nstack}
C {lab_pin.sym} 1020 -250 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 980 -280 0 0 {name=l32 sig_type=std_logic lab=en}
C {lab_pin.sym} 1020 -280 0 0 {name=l33 sig_type=std_logic lab=vss}
T {9u each, l 0.2u for delay matching} 1060 -290 0 0 0.2 0.2 {}
T {Inverter chain} 0 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 40 0 0 {name=MP1
l=0.13u
w=16u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=4.24p
ad=3.04p
ps=26.12u
pd=17.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 70 0 0 {name=l34 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 10 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 40 0 0 {name=l36 sig_type=std_logic lab=nand}
C {lab_pin.sym} 20 40 0 0 {name=l37 sig_type=std_logic lab=vdd}
T {fanout 3 from the NAND} 60 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MN1
l=0.13u
w=8u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.72p
ad=1.52p
ps=17.36u
pd=8.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 20 170 0 0 {name=l38 sig_type=std_logic lab=s1}
C {lab_pin.sym} 20 230 0 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l40 sig_type=std_logic lab=nand}
C {lab_pin.sym} 20 200 0 0 {name=l41 sig_type=std_logic lab=vss}
T {fanout 3 from the NAND} 60 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 40 0 0 {name=MP2
l=0.13u
w=60u
ng=15
m=1
model=sg13_lv_pmos
spiceprefix=X
as=12p
ad=12p
ps=70u
pd=70u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 70 0 0 {name=l42 sig_type=std_logic lab=s2}
C {lab_pin.sym} 420 10 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 40 0 0 {name=l44 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 40 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {60u into 104u of last-stage gates, so the last stage sets the delay} 460 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN2
l=0.13u
w=30u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
as=7.2p
ad=5.7p
ps=42.88u
pd=32.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 170 0 0 {name=l46 sig_type=std_logic lab=s2}
C {lab_pin.sym} 420 230 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l48 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 200 0 0 {name=l49 sig_type=std_logic lab=vss}
T {half of MP2} 460 190 0 0 0.2 0.2 {}
T {Last stage and gate coupling, one group per unit group} 800 -100 0 0 0.4 0.4 {}
T {Each group carries 5 um of pull-up under a 20 um header and 1.5 um of pull-down a unit, so every unit sees the same edge. An off group's header opens and its output rests low, so its coupling capacitor keeps no charge and the group turns on without drawing on vbias.} 800 -60 0 0 0.2 0.2 {}
T {Group 0, 1 unit} 800 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -60 0 0 {name=MPH0
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=6.8p
ad=3.8p
ps=41.36u
pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 -90 0 0 {name=l101 sig_type=std_logic lab=vswing}
C {lab_pin.sym} 820 -30 0 0 {name=l102 sig_type=std_logic lab=head0}
C {lab_pin.sym} 780 -60 0 0 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 -60 0 0 {name=l104 sig_type=std_logic lab=vswing}
T {header on vss, so group 0 matches the switched groups} 860 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 100 0 0 {name=MP_LAST0
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.7p
ad=1.7p
ps=10.68u
pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 70 0 0 {name=l105 sig_type=std_logic lab=head0}
C {lab_pin.sym} 820 130 0 0 {name=l106 sig_type=std_logic lab=drv0}
C {lab_pin.sym} 780 100 0 0 {name=l107 sig_type=std_logic lab=s2}
C {lab_pin.sym} 820 100 0 0 {name=l108 sig_type=std_logic lab=vswing}
T {5u a unit under a 20u header: 45 ps edge into CC} 860 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 260 0 0 {name=MN_LAST0
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.51p
ad=0.51p
ps=3.68u
pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 230 0 0 {name=l109 sig_type=std_logic lab=drv0}
C {lab_pin.sym} 820 290 0 0 {name=l110 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 260 0 0 {name=l111 sig_type=std_logic lab=s2}
C {lab_pin.sym} 820 260 0 0 {name=l112 sig_type=std_logic lab=vss}
T {1.5u a unit, 45 ps falling edge into CC} 860 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 180 0 0 {name=CC0
model=cap_cmim
w=12.90e-6
l=12.90e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1100 150 0 0 {name=l113 sig_type=std_logic lab=drv0}
C {lab_pin.sym} 1100 210 0 0 {name=l114 sig_type=std_logic lab=gate0}
T {0.25 pF, 0.25 pF a unit: 0.83 of vswing on a 50 fF unit gate} 1160 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1100 380 0 0 {name=RG0
w=1e-6
l=39.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1100 350 0 0 {name=l115 sig_type=std_logic lab=vbias}
C {lab_pin.sym} 1100 410 0 0 {name=l116 sig_type=std_logic lab=gate0}
T {10.40 kohm, 10.4 kohm a unit: 3 ns with CC and the gate} 1160 370 0 0 0.2 0.2 {}
T {Group 1, 1 unit} 1500 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -60 0 0 {name=MPH1
l=0.13u
w=20u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=6.8p
ad=3.8p
ps=41.36u
pd=20.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 -90 0 0 {name=l117 sig_type=std_logic lab=vswing}
C {lab_pin.sym} 1520 -30 0 0 {name=l118 sig_type=std_logic lab=head1}
C {lab_pin.sym} 1480 -60 0 0 {name=l119 sig_type=std_logic lab=unit0_n}
C {lab_pin.sym} 1520 -60 0 0 {name=l120 sig_type=std_logic lab=vswing}
T {opens when the group is off} 1560 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 100 0 0 {name=MP_LAST1
l=0.13u
w=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
as=1.7p
ad=1.7p
ps=10.68u
pd=10.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 70 0 0 {name=l121 sig_type=std_logic lab=head1}
C {lab_pin.sym} 1520 130 0 0 {name=l122 sig_type=std_logic lab=drv1}
C {lab_pin.sym} 1480 100 0 0 {name=l123 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1520 100 0 0 {name=l124 sig_type=std_logic lab=vswing}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 260 0 0 {name=MN_LAST1
l=0.13u
w=1.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
as=0.51p
ad=0.51p
ps=3.68u
pd=3.68u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 1520 230 0 0 {name=l125 sig_type=std_logic lab=drv1}
C {lab_pin.sym} 1520 290 0 0 {name=l126 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1480 260 0 0 {name=l127 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1520 260 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 1800 180 0 0 {name=CC1
model=cap_cmim
w=12.90e-6
l=12.90e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1800 150 0 0 {name=l129 sig_type=std_logic lab=drv1}
C {lab_pin.sym} 1800 210 0 0 {name=l130 sig_type=std_logic lab=gate1}
T {as CC0} 1860 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 380 0 0 {name=RG1
w=1e-6
l=39.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 1800 350 0 0 {name=l131 sig_type=std_logic lab=gbias1}
C {lab_pin.sym} 1800 410 0 0 {name=l132 sig_type=std_logic lab=gate1}
T {as RG0} 1860 370 0 0 0.2 0.2 {}
T {Group 2, 2 units} 2200 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -60 0 0 {name=MPH2
l=0.13u
w=40u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=10.6p
ad=7.6p
ps=62.12u
pd=41.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 -90 0 0 {name=l133 sig_type=std_logic lab=vswing}
C {lab_pin.sym} 2220 -30 0 0 {name=l134 sig_type=std_logic lab=head2}
C {lab_pin.sym} 2180 -60 0 0 {name=l135 sig_type=std_logic lab=unit1_n}
C {lab_pin.sym} 2220 -60 0 0 {name=l136 sig_type=std_logic lab=vswing}
T {opens when the group is off} 2260 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 100 0 0 {name=MP_LAST2
l=0.13u
w=10u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X
as=3.4p
ad=1.9p
ps=21.36u
pd=10.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 70 0 0 {name=l137 sig_type=std_logic lab=head2}
C {lab_pin.sym} 2220 130 0 0 {name=l138 sig_type=std_logic lab=drv2}
C {lab_pin.sym} 2180 100 0 0 {name=l139 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2220 100 0 0 {name=l140 sig_type=std_logic lab=vswing}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 260 0 0 {name=MN_LAST2
l=0.13u
w=3u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.02p
ad=0.57p
ps=7.36u
pd=3.76u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2220 230 0 0 {name=l141 sig_type=std_logic lab=drv2}
C {lab_pin.sym} 2220 290 0 0 {name=l142 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2180 260 0 0 {name=l143 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2220 260 0 0 {name=l144 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 2500 180 0 0 {name=CC2
model=cap_cmim
w=18.24e-6
l=18.24e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 2500 150 0 0 {name=l145 sig_type=std_logic lab=drv2}
C {lab_pin.sym} 2500 210 0 0 {name=l146 sig_type=std_logic lab=gate2}
T {0.50 pF, 0.25 pF a unit: 0.83 of vswing on a 50 fF unit gate} 2560 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2500 380 0 0 {name=RG2
w=1e-6
l=19.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 2500 350 0 0 {name=l147 sig_type=std_logic lab=gbias2}
C {lab_pin.sym} 2500 410 0 0 {name=l148 sig_type=std_logic lab=gate2}
T {5.20 kohm, 10.4 kohm a unit: 3 ns with CC and the gate} 2560 370 0 0 0.2 0.2 {}
T {Group 3, 4 units} 2900 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -60 0 0 {name=MPH3
l=0.13u
w=80u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=18.2p
ad=15.2p
ps=103.6u
pd=83.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2920 -90 0 0 {name=l149 sig_type=std_logic lab=vswing}
C {lab_pin.sym} 2920 -30 0 0 {name=l150 sig_type=std_logic lab=head3}
C {lab_pin.sym} 2880 -60 0 0 {name=l151 sig_type=std_logic lab=unit2_n}
C {lab_pin.sym} 2920 -60 0 0 {name=l152 sig_type=std_logic lab=vswing}
T {opens when the group is off} 2960 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 100 0 0 {name=MP_LAST3
l=0.13u
w=20u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
as=5.3p
ad=3.8p
ps=32.12u
pd=21.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2920 70 0 0 {name=l153 sig_type=std_logic lab=head3}
C {lab_pin.sym} 2920 130 0 0 {name=l154 sig_type=std_logic lab=drv3}
C {lab_pin.sym} 2880 100 0 0 {name=l155 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2920 100 0 0 {name=l156 sig_type=std_logic lab=vswing}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 260 0 0 {name=MN_LAST3
l=0.13u
w=6u
ng=4
m=1
model=sg13_lv_nmos
spiceprefix=X
as=1.59p
ad=1.14p
ps=11.12u
pd=7.52u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 2920 230 0 0 {name=l157 sig_type=std_logic lab=drv3}
C {lab_pin.sym} 2920 290 0 0 {name=l158 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2880 260 0 0 {name=l159 sig_type=std_logic lab=s2}
C {lab_pin.sym} 2920 260 0 0 {name=l160 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3200 180 0 0 {name=CC3
model=cap_cmim
w=25.80e-6
l=25.80e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 3200 150 0 0 {name=l161 sig_type=std_logic lab=drv3}
C {lab_pin.sym} 3200 210 0 0 {name=l162 sig_type=std_logic lab=gate3}
T {1.00 pF, 0.25 pF a unit: 0.83 of vswing on a 50 fF unit gate} 3260 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 380 0 0 {name=RG3
w=1e-6
l=9.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 3200 350 0 0 {name=l163 sig_type=std_logic lab=gbias3}
C {lab_pin.sym} 3200 410 0 0 {name=l164 sig_type=std_logic lab=gate3}
T {2.60 kohm, 10.4 kohm a unit: 3 ns with CC and the gate} 3260 370 0 0 0.2 0.2 {}
T {Group 4, 8 units} 3600 0 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -60 0 0 {name=MPH4
l=0.13u
w=160u
ng=16
m=1
model=sg13_lv_pmos
spiceprefix=X
as=33.4p
ad=30.4p
ps=186.7u
pd=166.1u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3620 -90 0 0 {name=l165 sig_type=std_logic lab=vswing}
C {lab_pin.sym} 3620 -30 0 0 {name=l166 sig_type=std_logic lab=head4}
C {lab_pin.sym} 3580 -60 0 0 {name=l167 sig_type=std_logic lab=unit3_n}
C {lab_pin.sym} 3620 -60 0 0 {name=l168 sig_type=std_logic lab=vswing}
T {opens when the group is off} 3660 -70 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 100 0 0 {name=MP_LAST4
l=0.13u
w=40u
ng=8
m=1
model=sg13_lv_pmos
spiceprefix=X
as=9.1p
ad=7.6p
ps=53.64u
pd=43.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3620 70 0 0 {name=l169 sig_type=std_logic lab=head4}
C {lab_pin.sym} 3620 130 0 0 {name=l170 sig_type=std_logic lab=drv4}
C {lab_pin.sym} 3580 100 0 0 {name=l171 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3620 100 0 0 {name=l172 sig_type=std_logic lab=vswing}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 260 0 0 {name=MN_LAST4
l=0.13u
w=12u
ng=8
m=1
model=sg13_lv_nmos
spiceprefix=X
as=2.73p
ad=2.28p
ps=18.64u
pd=15.04u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 3620 230 0 0 {name=l173 sig_type=std_logic lab=drv4}
C {lab_pin.sym} 3620 290 0 0 {name=l174 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3580 260 0 0 {name=l175 sig_type=std_logic lab=s2}
C {lab_pin.sym} 3620 260 0 0 {name=l176 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cmim.sym} 3900 180 0 0 {name=CC4
model=cap_cmim
w=36.49e-6
l=36.49e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 3900 150 0 0 {name=l177 sig_type=std_logic lab=drv4}
C {lab_pin.sym} 3900 210 0 0 {name=l178 sig_type=std_logic lab=gate4}
T {2.00 pF, 0.25 pF a unit: 0.83 of vswing on a 50 fF unit gate} 3960 170 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3900 380 0 0 {name=RG4
w=1e-6
l=4.8e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1}
C {lab_pin.sym} 3900 350 0 0 {name=l179 sig_type=std_logic lab=gbias4}
C {lab_pin.sym} 3900 410 0 0 {name=l180 sig_type=std_logic lab=gate4}
T {1.30 kohm, 10.4 kohm a unit: 3 ns with CC and the gate} 3960 370 0 0 0.2 0.2 {}

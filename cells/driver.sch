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
C {opin.sym} -400 -520 0 0 {name=p3 lab=gate}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vss}
C {iopin.sym} -400 -400 0 0 {name=p6 lab=vswing}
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
w=48u
ng=12
m=1
model=sg13_lv_pmos
spiceprefix=X
as=10.32p
ad=9.12p
ps=61.16u
pd=52.56u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 70 0 0 {name=l42 sig_type=std_logic lab=s2}
C {lab_pin.sym} 420 10 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 380 40 0 0 {name=l44 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 40 0 0 {name=l45 sig_type=std_logic lab=vdd}
T {fanout 1, so the last stage sets the delay} 460 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 200 0 0 {name=MN2
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
as=5.76p
ad=4.56p
ps=34.88u
pd=26.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 420 170 0 0 {name=l46 sig_type=std_logic lab=s2}
C {lab_pin.sym} 420 230 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 380 200 0 0 {name=l48 sig_type=std_logic lab=s1}
C {lab_pin.sym} 420 200 0 0 {name=l49 sig_type=std_logic lab=vss}
T {fanout 1, so the last stage sets the delay} 460 190 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 40 0 0 {name=MP_LAST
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
C {lab_pin.sym} 820 70 0 0 {name=l50 sig_type=std_logic lab=drv}
C {lab_pin.sym} 820 10 0 0 {name=l51 sig_type=std_logic lab=vswing}
C {lab_pin.sym} 780 40 0 0 {name=l52 sig_type=std_logic lab=s2}
C {lab_pin.sym} 820 40 0 0 {name=l53 sig_type=std_logic lab=vswing}
T {on vswing, about 50 ohm into CC and the gate, 45 ps edge} 860 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MN_LAST
l=0.13u
w=24u
ng=6
m=1
model=sg13_lv_nmos
spiceprefix=X
as=5.76p
ad=4.56p
ps=34.88u
pd=26.28u
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"}
C {lab_pin.sym} 820 170 0 0 {name=l54 sig_type=std_logic lab=drv}
C {lab_pin.sym} 820 230 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 200 0 0 {name=l56 sig_type=std_logic lab=s2}
C {lab_pin.sym} 820 200 0 0 {name=l57 sig_type=std_logic lab=vss}
T {about 50 ohm into CC in series with the gate, 45 ps edge} 860 190 0 0 0.2 0.2 {}
T {Gate coupling} 1400 -100 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1400 100 0 0 {name=CC
model=cap_cmim
w=51.6e-6
l=51.6e-6
m=1
spiceprefix=X}
C {lab_pin.sym} 1400 70 0 0 {name=l58 sig_type=std_logic lab=drv}
C {lab_pin.sym} 1400 130 0 0 {name=l59 sig_type=std_logic lab=gate}
T {2.0 pF, 0.83 of vswing on the gate, feed 1.0k x 2.4 pF = 2.4 ns} 1460 90 0 0 0.2 0.2 {}

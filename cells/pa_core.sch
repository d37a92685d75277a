v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pa_core  Class-B stage of both branches} 0 -360 0 0 0.4 0.4 {}
T {Branch A, 16 units in groups of 1, 1, 2, 4 and 8 on gate_a0 to gate_a4} 0 -280 0 0 0.3 0.3 {}
T {Branch B, as branch A} 600 -280 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=drain_a}
C {iopin.sym} -300 -160 0 0 {name=p2 lab=drain_b}
C {ipin.sym} -300 -120 0 0 {name=p3 lab=gate_a0}
C {ipin.sym} -300 -100 0 0 {name=p4 lab=gate_a1}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=gate_a2}
C {ipin.sym} -300 -60 0 0 {name=p6 lab=gate_a3}
C {ipin.sym} -300 -40 0 0 {name=p7 lab=gate_a4}
C {ipin.sym} -300 -20 0 0 {name=p8 lab=gate_b0}
C {ipin.sym} -300 0 0 0 {name=p9 lab=gate_b1}
C {ipin.sym} -300 20 0 0 {name=p10 lab=gate_b2}
C {ipin.sym} -300 40 0 0 {name=p11 lab=gate_b3}
C {ipin.sym} -300 60 0 0 {name=p12 lab=gate_b4}
C {ipin.sym} -300 80 0 0 {name=p13 lab=vcas}
C {iopin.sym} -300 100 0 0 {name=p14 lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 -160 0 0 {name=MHA[15:0] l=0.45u w=64u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.0p ad=11.6p ps=78.5u pd=69.8u}
C {lab_pin.sym} 120 -190 0 1 {name=l1 lab=drain_a}
C {lab_pin.sym} 80 -160 0 0 {name=l2 lab=vcas}
C {lab_pin.sym} 120 -130 0 1 {name=l3 lab=mid_a15,mid_a14,mid_a13,mid_a12,mid_a11,mid_a10,mid_a9,mid_a8,mid_a7,mid_a6,mid_a5,mid_a4,mid_a3,mid_a2,mid_a1,mid_a0}
C {lab_pin.sym} 120 -160 0 1 {name=l4 lab=vss}
T {hv cascode, 1024 um a branch: 5.3 ohm at ss_hot (5.4 kohm um) keeps the peak above 8 dBm there, and its 0.7 pF of drain keeps the choke loss down (1536 um gave 2.0 pF on the drain)} 160 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -40 0 0 {name=MLA[15:0] l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.06p ad=5.7p ps=42.8u pd=32.3u}
C {lab_pin.sym} 120 -70 0 1 {name=l5 lab=mid_a15,mid_a14,mid_a13,mid_a12,mid_a11,mid_a10,mid_a9,mid_a8,mid_a7,mid_a6,mid_a5,mid_a4,mid_a3,mid_a2,mid_a1,mid_a0}
C {lab_pin.sym} 80 -40 0 0 {name=l6 lab=gate_a4,gate_a4,gate_a4,gate_a4,gate_a4,gate_a4,gate_a4,gate_a4,gate_a3,gate_a3,gate_a3,gate_a3,gate_a2,gate_a2,gate_a1,gate_a0}
C {lab_pin.sym} 120 -10 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 120 -40 0 1 {name=l8 lab=vss}
T {lv switch, 480 um a branch: peak current at ss_hot with 0.97 V of gate swing, 30 fF of gate a um} 160 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 -160 0 0 {name=MHB[15:0] l=0.45u w=64u ng=16 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.0p ad=11.6p ps=78.5u pd=69.8u}
C {lab_pin.sym} 720 -190 0 1 {name=l9 lab=drain_b}
C {lab_pin.sym} 680 -160 0 0 {name=l10 lab=vcas}
C {lab_pin.sym} 720 -130 0 1 {name=l11 lab=mid_b15,mid_b14,mid_b13,mid_b12,mid_b11,mid_b10,mid_b9,mid_b8,mid_b7,mid_b6,mid_b5,mid_b4,mid_b3,mid_b2,mid_b1,mid_b0}
C {lab_pin.sym} 720 -160 0 1 {name=l12 lab=vss}
T {as branch A} 760 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -40 0 0 {name=MLB[15:0] l=0.13u w=30u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=7.06p ad=5.7p ps=42.8u pd=32.3u}
C {lab_pin.sym} 720 -70 0 1 {name=l13 lab=mid_b15,mid_b14,mid_b13,mid_b12,mid_b11,mid_b10,mid_b9,mid_b8,mid_b7,mid_b6,mid_b5,mid_b4,mid_b3,mid_b2,mid_b1,mid_b0}
C {lab_pin.sym} 680 -40 0 0 {name=l14 lab=gate_b4,gate_b4,gate_b4,gate_b4,gate_b4,gate_b4,gate_b4,gate_b4,gate_b3,gate_b3,gate_b3,gate_b3,gate_b2,gate_b2,gate_b1,gate_b0}
C {lab_pin.sym} 720 -10 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 720 -40 0 1 {name=l16 lab=vss}
T {as branch A} 760 -60 0 0 0.2 0.2 {}

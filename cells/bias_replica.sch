v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias_replica  gate and cascode bias of the PA units} 0 -560 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=iref}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vbias}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=vcas}
C {iopin.sym} -400 -240 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=vdrain}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=det_en}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vswing}
C {ipin.sym} -400 -40 0 0 {name=p20 lab=unit0}
C {ipin.sym} -400 -20 0 0 {name=p21 lab=unit1}
C {ipin.sym} -400 0 0 0 {name=p22 lab=unit2}
C {ipin.sym} -400 20 0 0 {name=p23 lab=unit3}
C {iopin.sym} -400 60 0 0 {name=p31 lab=gbias1}
C {iopin.sym} -400 80 0 0 {name=p32 lab=gbias2}
C {iopin.sym} -400 100 0 0 {name=p33 lab=gbias3}
C {iopin.sym} -400 120 0 0 {name=p34 lab=gbias4}
C {iopin.sym} -400 160 0 0 {name=p40 lab=unit0_n}
C {iopin.sym} -400 180 0 0 {name=p41 lab=unit1_n}
C {iopin.sym} -400 200 0 0 {name=p42 lab=unit2_n}
C {iopin.sym} -400 220 0 0 {name=p43 lab=unit3_n}
T {Unit replica at iref} 0 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -400 0 0 {name=MRH1 l=0.45u w=18u ng=3 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.32p ad=4.32p ps=25.44u pd=25.44u}
C {lab_pin.sym} 20 -430 0 1 {name=l1 lab=iref}
C {lab_pin.sym} -20 -400 0 0 {name=l2 lab=vcas}
C {lab_pin.sym} 20 -370 0 1 {name=l3 lab=rep_mid}
C {lab_pin.sym} 20 -400 0 1 {name=l4 lab=vss}
T {one PA unit cascode} 60 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -300 0 0 {name=MRL1 l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.8p ad=1.8p ps=10.72u pd=10.72u}
C {lab_pin.sym} 20 -330 0 1 {name=l5 lab=rep_mid}
C {lab_pin.sym} -20 -300 0 0 {name=l6 lab=iref}
C {lab_pin.sym} 20 -270 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 -300 0 1 {name=l8 lab=vss}
T {one PA unit, 10 uA sets the threshold bias} 60 -320 0 0 0.2 0.2 {}
T {Times-ten copy into the pmos mirror} 400 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 -400 0 0 {name=MMH l=0.45u w=180u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=34.56p ad=32.4p ps=203.5u pd=190.8u}
C {lab_pin.sym} 420 -430 0 1 {name=l9 lab=mirror}
C {lab_pin.sym} 380 -400 0 0 {name=l10 lab=vcas}
C {lab_pin.sym} 420 -370 0 1 {name=l11 lab=copy_mid}
C {lab_pin.sym} 420 -400 0 1 {name=l12 lab=vss}
T {ten unit cascodes} 460 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -300 0 0 {name=MML l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.8p ad=9p ps=64.32u pd=53.6u}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MPS l=0.5u w=80u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=16.7p ad=15.2p ps=96.68u pd=86.08u}
C {lab_pin.sym} 420 -30 0 1 {name=l21 lab=vbias}
C {lab_pin.sym} 380 -60 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 420 -90 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=l24 lab=vdd}
T {four diodes, 400 uA into the bias replica} 460 -80 0 0 0.2 0.2 {}
T {Low-impedance bias replica} 800 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -400 0 0 {name=MBH l=0.45u w=720u ng=120 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=138.6p ad=136.8p ps=778.2u pd=765.6u}
C {lab_pin.sym} 820 -430 0 1 {name=l25 lab=vbias}
C {lab_pin.sym} 780 -400 0 0 {name=l26 lab=vcas}
C {lab_pin.sym} 820 -370 0 1 {name=l27 lab=bias_mid}
C {lab_pin.sym} 820 -400 0 1 {name=l28 lab=vss}
T {forty unit cascodes} 860 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MBL l=0.13u w=200u ng=40 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=39.5p ad=38p ps=225.8u pd=215.2u}
C {lab_pin.sym} 820 -330 0 1 {name=l29 lab=bias_mid}
C {lab_pin.sym} 780 -300 0 0 {name=l30 lab=vbias}
C {lab_pin.sym} 820 -270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 820 -300 0 1 {name=l32 lab=vss}
T {forty units at unit density: 1/gm near 120 ohm, so vbias recovers within 5 ns when a group turns on} 860 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -300 0 0 {name=CBIAS model=cap_cmim w=40e-6 l=40e-6 m=12 spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 1 {name=l33 lab=vbias}
C {lab_pin.sym} 1100 -270 0 1 {name=l34 lab=vss}
T {29 pF: 2.2 ohm at 2.44 GHz between the gate feeds} 1130 -320 0 0 0.2 0.2 {}
T {Group bias switches} 800 -200 0 0 0.3 0.3 {}
T {Each unit group's gate feed in both drivers hangs on gbias. An off group's gbias is pulled to vss, so its gates sit below threshold and draw no quiescent current; no DC flows from vbias either way.} 800 -170 0 0 0.2 0.2 {}
T {Group 1, 1 unit a branch} 3200 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -400 0 0 {name=MGON1 l=0.13u w=48u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.32p ad=9.12p ps=61.16u pd=52.56u}
C {lab_pin.sym} 3220 -430 0 0 {name=l201 lab=vbias}
C {lab_pin.sym} 3220 -370 0 0 {name=l202 lab=gbias1}
C {lab_pin.sym} 3180 -400 0 0 {name=l203 lab=unit0}
C {lab_pin.sym} 3220 -400 0 0 {name=l204 lab=vss}
T {48u for 1.6 pF: near threshold at ss_cold (vdd 1.08 V, vbias 0.52 V), so each pass pair has about 30 um for every pF on its gbias (CGB and both drivers' feeds) and settles it within the window} 3260 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -240 0 0 {name=MGOFF1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3220 -270 0 0 {name=l205 lab=gbias1}
C {lab_pin.sym} 3220 -210 0 0 {name=l206 lab=vss}
C {lab_pin.sym} 3180 -240 0 0 {name=l207 lab=unit0_n}
C {lab_pin.sym} 3220 -240 0 0 {name=l208 lab=vss}
T {2u a unit, gate below threshold within 3 ns} 3260 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -80 0 0 {name=MGIP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3220 -110 0 0 {name=l209 lab=vdd}
C {lab_pin.sym} 3220 -50 0 0 {name=l210 lab=unit0_n}
C {lab_pin.sym} 3180 -80 0 0 {name=l211 lab=unit0}
C {lab_pin.sym} 3220 -80 0 0 {name=l212 lab=vdd}
T {minimum inverter} 3260 -100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 80 0 0 {name=MGIN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3220 50 0 0 {name=l213 lab=unit0_n}
C {lab_pin.sym} 3220 110 0 0 {name=l214 lab=vss}
C {lab_pin.sym} 3180 80 0 0 {name=l215 lab=unit0}
C {lab_pin.sym} 3220 80 0 0 {name=l216 lab=vss}
T {Group 2, 2 units a branch} 3700 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -400 0 0 {name=MGON2 l=0.13u w=72u ng=18 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.88p ad=13.68p ps=87.44u pd=78.84u}
C {lab_pin.sym} 3720 -430 0 0 {name=l219 lab=vbias}
C {lab_pin.sym} 3720 -370 0 0 {name=l220 lab=gbias2}
C {lab_pin.sym} 3680 -400 0 0 {name=l221 lab=unit1}
C {lab_pin.sym} 3720 -400 0 0 {name=l222 lab=vss}
T {72u for 2.2 pF} 3760 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 -240 0 0 {name=MGOFF2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 3720 -270 0 0 {name=l223 lab=gbias2}
C {lab_pin.sym} 3720 -210 0 0 {name=l224 lab=vss}
C {lab_pin.sym} 3680 -240 0 0 {name=l225 lab=unit1_n}
C {lab_pin.sym} 3720 -240 0 0 {name=l226 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3700 -80 0 0 {name=MGIP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 3720 -110 0 0 {name=l227 lab=vdd}
C {lab_pin.sym} 3720 -50 0 0 {name=l228 lab=unit1_n}
C {lab_pin.sym} 3680 -80 0 0 {name=l229 lab=unit1}
C {lab_pin.sym} 3720 -80 0 0 {name=l230 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 3700 80 0 0 {name=MGIN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 3720 50 0 0 {name=l231 lab=unit1_n}
C {lab_pin.sym} 3720 110 0 0 {name=l232 lab=vss}
C {lab_pin.sym} 3680 80 0 0 {name=l233 lab=unit1}
C {lab_pin.sym} 3720 80 0 0 {name=l234 lab=vss}
T {Group 3, 4 units a branch} 4200 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -400 0 0 {name=MGON3 l=0.13u w=112u ng=28 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=22.48p ad=21.28p ps=131.2u pd=122.6u}
C {lab_pin.sym} 4220 -430 0 0 {name=l237 lab=vbias}
C {lab_pin.sym} 4220 -370 0 0 {name=l238 lab=gbias3}
C {lab_pin.sym} 4180 -400 0 0 {name=l239 lab=unit2}
C {lab_pin.sym} 4220 -400 0 0 {name=l240 lab=vss}
T {112u for 3.4 pF} 4260 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 -240 0 0 {name=MGOFF3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=1.52p ps=17.36u pd=8.76u}
C {lab_pin.sym} 4220 -270 0 0 {name=l241 lab=gbias3}
C {lab_pin.sym} 4220 -210 0 0 {name=l242 lab=vss}
C {lab_pin.sym} 4180 -240 0 0 {name=l243 lab=unit2_n}
C {lab_pin.sym} 4220 -240 0 0 {name=l244 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 -80 0 0 {name=MGIP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 4220 -110 0 0 {name=l245 lab=vdd}
C {lab_pin.sym} 4220 -50 0 0 {name=l246 lab=unit2_n}
C {lab_pin.sym} 4180 -80 0 0 {name=l247 lab=unit2}
C {lab_pin.sym} 4220 -80 0 0 {name=l248 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 80 0 0 {name=MGIN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 4220 50 0 0 {name=l249 lab=unit2_n}
C {lab_pin.sym} 4220 110 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 4180 80 0 0 {name=l251 lab=unit2}
C {lab_pin.sym} 4220 80 0 0 {name=l252 lab=vss}
T {Group 4, 8 units a branch} 4700 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 -400 0 0 {name=MGON4 l=0.13u w=192u ng=48 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=37.68p ad=36.48p ps=218.8u pd=210.2u}
C {lab_pin.sym} 4720 -430 0 0 {name=l255 lab=vbias}
C {lab_pin.sym} 4720 -370 0 0 {name=l256 lab=gbias4}
C {lab_pin.sym} 4680 -400 0 0 {name=l257 lab=unit3}
C {lab_pin.sym} 4720 -400 0 0 {name=l258 lab=vss}
T {192u for 5.8 pF} 4760 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 -240 0 0 {name=MGOFF4 l=0.13u w=16u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=4.24p ad=3.04p ps=26.12u pd=17.52u}
C {lab_pin.sym} 4720 -270 0 0 {name=l259 lab=gbias4}
C {lab_pin.sym} 4720 -210 0 0 {name=l260 lab=vss}
C {lab_pin.sym} 4680 -240 0 0 {name=l261 lab=unit3_n}
C {lab_pin.sym} 4720 -240 0 0 {name=l262 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4700 -80 0 0 {name=MGIP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 4720 -110 0 0 {name=l263 lab=vdd}
C {lab_pin.sym} 4720 -50 0 0 {name=l264 lab=unit3_n}
C {lab_pin.sym} 4680 -80 0 0 {name=l265 lab=unit3}
C {lab_pin.sym} 4720 -80 0 0 {name=l266 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 4700 80 0 0 {name=MGIN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 4720 50 0 0 {name=l267 lab=unit3_n}
C {lab_pin.sym} 4720 110 0 0 {name=l268 lab=vss}
C {lab_pin.sym} 4680 80 0 0 {name=l269 lab=unit3}
C {lab_pin.sym} 4720 80 0 0 {name=l270 lab=vss}
T {Cascode bias} 1300 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1300 -400 0 0 {name=RCAS w=5e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -430 0 1 {name=l39 lab=vdrain}
C {lab_pin.sym} 1300 -370 0 1 {name=l40 lab=vcas}
T {200 ohm, no DC current} 1330 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 -300 0 0 {name=CCAS model=cap_cmim w=40e-6 l=40e-6 m=8 spiceprefix=X}
C {lab_pin.sym} 1300 -330 0 1 {name=l41 lab=vcas}
C {lab_pin.sym} 1300 -270 0 1 {name=l42 lab=vss}
T {20 pF holds the cascode gates against 0.5 pF of Cgd} 1330 -320 0 0 0.2 0.2 {}
T {Swing regulator} 0 300 0 0 0.3 0.3 {}
T {vswing supplies the last chain stages. The loop holds swing_fb at an hv replica's gate voltage at 10 uA/um, so vswing = 1.54 Vgs - 0.37 vdd and the swing rises where the cascodes are slow. At the slow corners the pass device saturates.} 0 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 400 0 0 {name=MSR l=0.45u w=30u ng=5 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=6.84p ad=6.84p ps=38.28u pd=38.28u}
C {lab_pin.sym} 20 370 0 1 {name=l_MSR_t lab=swing_mirror}
C {lab_pin.sym} 20 430 0 1 {name=l_MSR_b lab=vss}
C {lab_pin.sym} -20 400 0 0 {name=l_MSR_g lab=swing_fb}
C {lab_pin.sym} 20 400 0 1 {name=l_MSR_k lab=vss}
T {cascode replica at 10 uA/um, also the error amplifier} 60 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 300 0 0 {name=MSPD l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.7p ad=3.8p ps=32.28u pd=21.52u}
C {lab_pin.sym} 420 270 0 1 {name=l_MSPD_t lab=vdd}
C {lab_pin.sym} 420 330 0 1 {name=l_MSPD_b lab=swing_mirror}
C {lab_pin.sym} 380 300 0 0 {name=l_MSPD_g lab=swing_mirror}
C {lab_pin.sym} 420 300 0 1 {name=l_MSPD_k lab=vdd}
T {diode} 460 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 300 0 0 {name=MSPM l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.7p ad=3.8p ps=32.28u pd=21.52u}
C {lab_pin.sym} 820 270 0 1 {name=l_MSPM_t lab=vdd}
C {lab_pin.sym} 820 330 0 1 {name=l_MSPM_b lab=swing_gate}
C {lab_pin.sym} 780 300 0 0 {name=l_MSPM_g lab=swing_mirror}
C {lab_pin.sym} 820 300 0 1 {name=l_MSPM_k lab=vdd}
T {returns the finger current to the pass gate} 860 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=MPT l=0.5u w=60u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=13.3p ad=11.4p ps=75.32u pd=64.56u}
C {lab_pin.sym} 420 570 0 1 {name=l_MPT_t lab=vdd}
C {lab_pin.sym} 420 630 0 1 {name=l_MPT_b lab=swing_sink}
C {lab_pin.sym} 380 600 0 0 {name=l_MPT_g lab=mirror}
C {lab_pin.sym} 420 600 0 1 {name=l_MPT_k lab=vdd}
T {3x MPD, 300 uA sets the replica at 10 uA/um} 460 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 700 0 0 {name=MSND l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.7p ad=3.8p ps=32.28u pd=21.52u}
C {lab_pin.sym} 820 670 0 1 {name=l_MSND_t lab=swing_sink}
C {lab_pin.sym} 820 730 0 1 {name=l_MSND_b lab=vss}
C {lab_pin.sym} 780 700 0 0 {name=l_MSND_g lab=swing_sink}
C {lab_pin.sym} 820 700 0 1 {name=l_MSND_k lab=vss}
T {diode} 860 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 500 0 0 {name=MSNS l=0.5u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.7p ad=3.8p ps=32.28u pd=21.52u}
C {lab_pin.sym} 820 470 0 1 {name=l_MSNS_t lab=swing_gate}
C {lab_pin.sym} 820 530 0 1 {name=l_MSNS_b lab=vss}
C {lab_pin.sym} 780 500 0 0 {name=l_MSNS_g lab=swing_sink}
C {lab_pin.sym} 820 500 0 1 {name=l_MSNS_k lab=vss}
T {takes 300 uA from the pass gate} 860 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MPASS l=0.13u w=400u ng=80 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=77.9p ad=76p ps=441.2u pd=430.4u}
C {lab_pin.sym} 1620 270 0 1 {name=l_MPASS_t lab=vdd}
C {lab_pin.sym} 1620 330 0 1 {name=l_MPASS_b lab=vswing}
C {lab_pin.sym} 1580 300 0 0 {name=l_MPASS_g lab=swing_gate}
C {lab_pin.sym} 1620 300 0 1 {name=l_MPASS_k lab=vdd}
T {falls to vss in dropout at the slow corners} 1660 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1600 500 0 0 {name=CSW model=cap_cmim w=115e-6 l=115e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1600 470 0 0 {name=l_CSW_a lab=vswing}
C {lab_pin.sym} 1600 530 0 0 {name=l_CSW_b lab=vss}
T {20 pF holds vswing through each edge} 1630 480 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=CCOMP model=cap_cmim w=51.6e-6 l=51.6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l_CCOMP_a lab=swing_gate}
C {lab_pin.sym} 2000 330 0 0 {name=l_CCOMP_b lab=swing_zero}
T {Miller, 4 pF: with RZERO the loop crosses at 22 to 57 MHz with at least 69 deg (8 pF alone: 10 to 18 MHz)} 2030 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 100 0 0 {name=RZERO w=1e-6 l=3.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 70 0 0 {name=l_RZERO_a lab=vswing}
C {lab_pin.sym} 2000 130 0 0 {name=l_RZERO_b lab=swing_zero}
T {1 kohm: zero near 40 MHz, which holds the margin at the light loads with the smaller CCOMP} 2030 80 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 500 0 0 {name=RTOP w=0.5e-6 l=38e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 470 0 0 {name=l_RTOP_a lab=vswing}
C {lab_pin.sym} 2000 530 0 0 {name=l_RTOP_b lab=swing_fb}
T {top of the divider} 2030 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 700 0 0 {name=RBOT w=0.5e-6 l=480e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 670 0 0 {name=l_RBOT_a lab=swing_fb}
C {lab_pin.sym} 2000 730 0 0 {name=l_RBOT_b lab=swing_low}
T {bottom of the divider} 2030 680 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 700 0 0 {name=RVDD w=0.5e-6 l=87.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 670 0 0 {name=l_RVDD_a lab=vdd}
C {lab_pin.sym} 2400 730 0 0 {name=l_RVDD_b lab=swing_fb}
T {offset from vdd, sets the tracking gain} 2430 680 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 500 0 0 {name=MNULL l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.52p ad=1.52p ps=8.76u pd=8.76u}
C {lab_pin.sym} 2420 470 0 1 {name=l_MNULL_t lab=swing_low}
C {lab_pin.sym} 2420 530 0 1 {name=l_MNULL_b lab=vss}
C {lab_pin.sym} 2380 500 0 0 {name=l_MNULL_g lab=det_en_n}
C {lab_pin.sym} 2420 500 0 1 {name=l_MNULL_k lab=vss}
T {opens RBOT in the test modes for a smaller swing} 2460 480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 300 0 0 {name=MINVP l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.76p ad=0.76p ps=4.76u pd=4.76u}
C {lab_pin.sym} 2820 270 0 1 {name=l_MINVP_t lab=vdd}
C {lab_pin.sym} 2820 330 0 1 {name=l_MINVP_b lab=det_en_n}
C {lab_pin.sym} 2780 300 0 0 {name=l_MINVP_g lab=det_en}
C {lab_pin.sym} 2820 300 0 1 {name=l_MINVP_k lab=vdd}
T {} 2860 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 500 0 0 {name=MINVN l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.38p ad=0.38p ps=2.76u pd=2.76u}
C {lab_pin.sym} 2820 470 0 1 {name=l_MINVN_t lab=det_en_n}
C {lab_pin.sym} 2820 530 0 1 {name=l_MINVN_b lab=vss}
C {lab_pin.sym} 2780 500 0 0 {name=l_MINVN_g lab=det_en}
C {lab_pin.sym} 2820 500 0 1 {name=l_MINVN_k lab=vss}
T {} 2860 480 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 900 0 0 {name=RBLEED w=1e-6 l=9e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2000 870 0 0 {name=l_RBLEED_a lab=vswing}
C {lab_pin.sym} 2000 930 0 0 {name=l_RBLEED_b lab=vss}
T {2.4 kohm keeps the loop closed with the chains held low} 2030 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3450 -160 0 0 {name=MGONP1 l=0.13u w=48u ng=12 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.32p ad=9.12p ps=61.16u pd=52.56u}
C {lab_pin.sym} 3470 -190 0 0 {name=l401 lab=vbias}
C {lab_pin.sym} 3470 -130 0 0 {name=l402 lab=gbias1}
C {lab_pin.sym} 3430 -160 0 0 {name=l403 lab=unit0_n}
C {lab_pin.sym} 3470 -160 0 0 {name=l404 lab=vdd}
T {pmos half of the gate, as wide as MGON: conducts while gbias rides above vbias, so the f0 on gbias is not rectified upward} 3510 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3450 -320 0 0 {name=CGB1 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3450 -350 0 0 {name=l405 lab=gbias1}
C {lab_pin.sym} 3450 -290 0 0 {name=l406 lab=vss}
T {1 pF holds gbias against the f0 of the gates behind its feeds} 3510 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3950 -160 0 0 {name=MGONP2 l=0.13u w=72u ng=18 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=14.88p ad=13.68p ps=87.44u pd=78.84u}
C {lab_pin.sym} 3970 -190 0 0 {name=l407 lab=vbias}
C {lab_pin.sym} 3970 -130 0 0 {name=l408 lab=gbias2}
C {lab_pin.sym} 3930 -160 0 0 {name=l409 lab=unit1_n}
C {lab_pin.sym} 3970 -160 0 0 {name=l410 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 3950 -320 0 0 {name=CGB2 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 3950 -350 0 0 {name=l411 lab=gbias2}
C {lab_pin.sym} 3950 -290 0 0 {name=l412 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4450 -160 0 0 {name=MGONP3 l=0.13u w=112u ng=28 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=22.48p ad=21.28p ps=131.2u pd=122.6u}
C {lab_pin.sym} 4470 -190 0 0 {name=l413 lab=vbias}
C {lab_pin.sym} 4470 -130 0 0 {name=l414 lab=gbias3}
C {lab_pin.sym} 4430 -160 0 0 {name=l415 lab=unit2_n}
C {lab_pin.sym} 4470 -160 0 0 {name=l416 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 4450 -320 0 0 {name=CGB3 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4450 -350 0 0 {name=l417 lab=gbias3}
C {lab_pin.sym} 4450 -290 0 0 {name=l418 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 4950 -160 0 0 {name=MGONP4 l=0.13u w=192u ng=48 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=37.68p ad=36.48p ps=218.8u pd=210.2u}
C {lab_pin.sym} 4970 -190 0 0 {name=l419 lab=vbias}
C {lab_pin.sym} 4970 -130 0 0 {name=l420 lab=gbias4}
C {lab_pin.sym} 4930 -160 0 0 {name=l421 lab=unit3_n}
C {lab_pin.sym} 4970 -160 0 0 {name=l422 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 4950 -320 0 0 {name=CGB4 model=cap_cmim w=25.8e-6 l=25.8e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 4950 -350 0 0 {name=l423 lab=gbias4}
C {lab_pin.sym} 4950 -290 0 0 {name=l424 lab=vss}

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
C {ipin.sym} -400 -120 0 0 {name=p8 lab=det_en}
C {iopin.sym} -400 -80 0 0 {name=p9 lab=vswing}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -60 0 0 {name=MPS l=0.5u w=20u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=5.3p ad=3.8p ps=32.12u pd=21.52u}
C {lab_pin.sym} 420 -30 0 1 {name=l21 lab=vbias}
C {lab_pin.sym} 380 -60 0 0 {name=l22 lab=mirror}
C {lab_pin.sym} 420 -90 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=l24 lab=vdd}
T {matches the diode, 100 uA into the bias replica} 460 -80 0 0 0.2 0.2 {}
T {Low-impedance bias replica} 800 -480 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -400 0 0 {name=MBH l=0.45u w=180u ng=30 m=1 model=sg13_hv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=34.56p ad=32.4p ps=203.5u pd=190.8u}
C {lab_pin.sym} 820 -430 0 1 {name=l25 lab=vbias}
C {lab_pin.sym} 780 -400 0 0 {name=l26 lab=vcas}
C {lab_pin.sym} 820 -370 0 1 {name=l27 lab=bias_mid}
C {lab_pin.sym} 820 -400 0 1 {name=l28 lab=vss}
T {ten unit cascodes} 860 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -300 0 0 {name=MBL l=0.13u w=50u ng=10 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=10.8p ad=9p ps=64.32u pd=53.6u}
C {lab_pin.sym} 820 -330 0 1 {name=l29 lab=bias_mid}
C {lab_pin.sym} 780 -300 0 0 {name=l30 lab=vbias}
C {lab_pin.sym} 820 -270 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 820 -300 0 1 {name=l32 lab=vss}
T {ten units at unit density, 1/gm near 400 ohm so enable steps settle} 860 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1100 -300 0 0 {name=CBIAS model=cap_cmim w=40e-6 l=40e-6 m=12 spiceprefix=X}
C {lab_pin.sym} 1100 -330 0 1 {name=l33 lab=vbias}
C {lab_pin.sym} 1100 -270 0 1 {name=l34 lab=vss}
T {29 pF: 2.2 ohm at 2.44 GHz between the gate feeds} 1130 -320 0 0 0.2 0.2 {}
T {Gate feeds} 800 -200 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 800 -100 0 0 {name=RFA w=2e-6 l=4.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 800 -130 0 1 {name=l35 lab=vbias}
C {lab_pin.sym} 800 -70 0 1 {name=l36 lab=gate_a}
T {1.0 kohm: 2.4 ns with 2.4 pF on the gate} 830 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -100 0 0 {name=RFB w=2e-6 l=4.8e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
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
C {sg13g2_pr/cap_cmim.sym} 2000 300 0 0 {name=CCOMP model=cap_cmim w=73e-6 l=73e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2000 270 0 0 {name=l_CCOMP_a lab=swing_gate}
C {lab_pin.sym} 2000 330 0 0 {name=l_CCOMP_b lab=vswing}
T {Miller, unity gain near 20 MHz} 2030 280 0 0 0.2 0.2 {}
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

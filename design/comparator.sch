v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Chopped comparator} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSSA}
C {ipin.sym} 400 1340 0 0 {name=p3 lab=INP}
C {ipin.sym} 350 1300 0 0 {name=p4 lab=INN}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=CHOP}
C {ipin.sym} -400 -210 0 0 {name=p6 lab=LATCH}
C {ipin.sym} -400 -180 0 0 {name=p7 lab=VBP}
C {opin.sym} 1300 3230 0 1 {name=p8 lab=OUTP}
C {opin.sym} 1800 3230 0 1 {name=p9 lab=OUTN}
T {Chopper phases} 0 -120 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mchop_bar_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=2.4u ng=2 m=1 as=0.816p ad=0.456p ps=6.16u pd=3.16u model=sg13_lv_pmos spiceprefix=X}
T {two fingers, drives a select stage} 50 -50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=Mchop_bar_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1.2u ng=2 m=1 as=0.408p ad=0.228p ps=3.76u pd=1.96u model=sg13_lv_nmos spiceprefix=X}
N 20 30 20 60 {lab=chop_b}
N 20 60 20 90 {lab=chop_b}
N -20 0 -20 60 {lab=CHOP}
N -20 60 -20 120 {lab=CHOP}
C {lab_pin.sym} -20 60 0 0 {name=l1 lab=CHOP}
C {lab_pin.sym} 20 60 0 1 {name=l2 lab=chop_b}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=VDDA}
C {lab_pin.sym} 20 150 0 1 {name=l5 lab=VSSA}
C {lab_pin.sym} 20 120 0 1 {name=l6 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=Mdirect_select_up_a format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=4.8u ng=4 m=1 as=1.272p ad=0.912p ps=9.32u pd=6.32u model=sg13_lv_pmos spiceprefix=X}
T {series pair at double width} 50 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 420 0 0 {name=Mdirect_select_up_b format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=4.8u ng=4 m=1 as=1.272p ad=0.912p ps=9.32u pd=6.32u model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 540 0 0 {name=Mdirect_select_down_a format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1.2u ng=2 m=1 as=0.408p ad=0.228p ps=3.76u pd=1.96u model=sg13_lv_nmos spiceprefix=X}
T {1.2u, even with the stacked pull-up} 50 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 540 0 0 {name=Mdirect_select_down_b format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1.2u ng=2 m=1 as=0.408p ad=0.228p ps=3.76u pd=1.96u model=sg13_lv_nmos spiceprefix=X}
N 20 330 20 390 {lab=direct_stack}
C {lab_pin.sym} 20 330 0 1 {name=l7 lab=direct_stack}
N 20 450 20 480 {lab=direct_select}
N 20 480 20 510 {lab=direct_select}
N 20 480 180 480 {lab=direct_select}
N 180 480 180 510 {lab=direct_select}
C {lab_pin.sym} 20 480 0 1 {name=l8 lab=direct_select}
C {lab_pin.sym} -20 300 0 0 {name=l9 lab=CHOP}
C {lab_pin.sym} -20 540 0 0 {name=l10 lab=CHOP}
C {lab_pin.sym} -20 420 0 0 {name=l11 lab=cross_late}
C {lab_pin.sym} 140 540 0 0 {name=l12 lab=cross_late}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=VDDA}
C {lab_pin.sym} 20 300 0 1 {name=l14 lab=VDDA}
C {lab_pin.sym} 20 420 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 20 570 0 1 {name=l16 lab=VSSA}
C {lab_pin.sym} 20 540 0 1 {name=l17 lab=VSSA}
C {lab_pin.sym} 180 570 0 1 {name=l18 lab=VSSA}
C {lab_pin.sym} 180 540 0 1 {name=l19 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 300 0 0 {name=Mdirect_bar_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=2.4u ng=2 m=1 as=0.816p ad=0.456p ps=6.16u pd=3.16u model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos width for equal edges} 550 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 420 0 0 {name=Mdirect_bar_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1.2u ng=2 m=1 as=0.408p ad=0.228p ps=3.76u pd=1.96u model=sg13_lv_nmos spiceprefix=X}
N 520 330 520 360 {lab=direct_b}
N 520 360 520 390 {lab=direct_b}
N 480 300 480 360 {lab=direct_select}
N 480 360 480 420 {lab=direct_select}
C {lab_pin.sym} 480 360 0 0 {name=l20 lab=direct_select}
C {lab_pin.sym} 520 360 0 1 {name=l21 lab=direct_b}
C {lab_pin.sym} 520 270 0 1 {name=l22 lab=VDDA}
C {lab_pin.sym} 520 300 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 520 450 0 1 {name=l24 lab=VSSA}
C {lab_pin.sym} 520 420 0 1 {name=l25 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 300 0 0 {name=Mdirect_drive_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=4.8u ng=4 m=1 as=1.272p ad=0.912p ps=9.32u pd=6.32u model=sg13_lv_pmos spiceprefix=X}
T {four fingers, drives four switch gates across the chopper row} 950 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 420 0 0 {name=Mdirect_drive_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=2.4u ng=4 m=1 as=0.636p ad=0.456p ps=5.72u pd=3.92u model=sg13_lv_nmos spiceprefix=X}
N 920 330 920 360 {lab=direct}
N 920 360 920 390 {lab=direct}
N 880 300 880 360 {lab=direct_b}
N 880 360 880 420 {lab=direct_b}
C {lab_pin.sym} 880 360 0 0 {name=l26 lab=direct_b}
C {lab_pin.sym} 920 360 0 1 {name=l27 lab=direct}
C {lab_pin.sym} 920 270 0 1 {name=l28 lab=VDDA}
C {lab_pin.sym} 920 300 0 1 {name=l29 lab=VDDA}
C {lab_pin.sym} 920 450 0 1 {name=l30 lab=VSSA}
C {lab_pin.sym} 920 420 0 1 {name=l31 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 300 0 0 {name=Mdirect_delay_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1.2u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_pmos spiceprefix=X}
T {L=0.13u, 160 ps dead time at ff_hot from sensing the drive} 1350 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 420 0 0 {name=Mdirect_delay_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
N 1320 330 1320 360 {lab=direct_delayed}
N 1320 360 1320 390 {lab=direct_delayed}
N 1280 300 1280 360 {lab=direct}
N 1280 360 1280 420 {lab=direct}
C {lab_pin.sym} 1280 360 0 0 {name=l32 lab=direct}
C {lab_pin.sym} 1320 360 0 1 {name=l33 lab=direct_delayed}
C {lab_pin.sym} 1320 270 0 1 {name=l34 lab=VDDA}
C {lab_pin.sym} 1320 300 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 1320 450 0 1 {name=l36 lab=VSSA}
C {lab_pin.sym} 1320 420 0 1 {name=l37 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 300 0 0 {name=Mdirect_late_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1.2u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_pmos spiceprefix=X}
T {L=0.13u} 1750 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 420 0 0 {name=Mdirect_late_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
N 1720 330 1720 360 {lab=direct_late}
N 1720 360 1720 390 {lab=direct_late}
N 1680 300 1680 360 {lab=direct_delayed}
N 1680 360 1680 420 {lab=direct_delayed}
C {lab_pin.sym} 1680 360 0 0 {name=l38 lab=direct_delayed}
C {lab_pin.sym} 1720 360 0 1 {name=l39 lab=direct_late}
C {lab_pin.sym} 1720 270 0 1 {name=l40 lab=VDDA}
C {lab_pin.sym} 1720 300 0 1 {name=l41 lab=VDDA}
C {lab_pin.sym} 1720 450 0 1 {name=l42 lab=VSSA}
C {lab_pin.sym} 1720 420 0 1 {name=l43 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 800 0 0 {name=Mcross_select_up_a format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=4.8u ng=4 m=1 as=1.272p ad=0.912p ps=9.32u pd=6.32u model=sg13_lv_pmos spiceprefix=X}
T {series pair at double width} 50 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 920 0 0 {name=Mcross_select_up_b format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=4.8u ng=4 m=1 as=1.272p ad=0.912p ps=9.32u pd=6.32u model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=Mcross_select_down_a format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1.2u ng=2 m=1 as=0.408p ad=0.228p ps=3.76u pd=1.96u model=sg13_lv_nmos spiceprefix=X}
T {1.2u, even with the stacked pull-up} 50 990 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 1040 0 0 {name=Mcross_select_down_b format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1.2u ng=2 m=1 as=0.408p ad=0.228p ps=3.76u pd=1.96u model=sg13_lv_nmos spiceprefix=X}
N 20 830 20 890 {lab=cross_stack}
C {lab_pin.sym} 20 830 0 1 {name=l44 lab=cross_stack}
N 20 950 20 980 {lab=cross_select}
N 20 980 20 1010 {lab=cross_select}
N 20 980 180 980 {lab=cross_select}
N 180 980 180 1010 {lab=cross_select}
C {lab_pin.sym} 20 980 0 1 {name=l45 lab=cross_select}
C {lab_pin.sym} -20 800 0 0 {name=l46 lab=chop_b}
C {lab_pin.sym} -20 1040 0 0 {name=l47 lab=chop_b}
C {lab_pin.sym} -20 920 0 0 {name=l48 lab=direct_late}
C {lab_pin.sym} 140 1040 0 0 {name=l49 lab=direct_late}
C {lab_pin.sym} 20 770 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 20 800 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 20 920 0 1 {name=l52 lab=VDDA}
C {lab_pin.sym} 20 1070 0 1 {name=l53 lab=VSSA}
C {lab_pin.sym} 20 1040 0 1 {name=l54 lab=VSSA}
C {lab_pin.sym} 180 1070 0 1 {name=l55 lab=VSSA}
C {lab_pin.sym} 180 1040 0 1 {name=l56 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 800 0 0 {name=Mcross_bar_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=2.4u ng=2 m=1 as=0.816p ad=0.456p ps=6.16u pd=3.16u model=sg13_lv_pmos spiceprefix=X}
T {twice the nmos width for equal edges} 550 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 920 0 0 {name=Mcross_bar_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1.2u ng=2 m=1 as=0.408p ad=0.228p ps=3.76u pd=1.96u model=sg13_lv_nmos spiceprefix=X}
N 520 830 520 860 {lab=cross_b}
N 520 860 520 890 {lab=cross_b}
N 480 800 480 860 {lab=cross_select}
N 480 860 480 920 {lab=cross_select}
C {lab_pin.sym} 480 860 0 0 {name=l57 lab=cross_select}
C {lab_pin.sym} 520 860 0 1 {name=l58 lab=cross_b}
C {lab_pin.sym} 520 770 0 1 {name=l59 lab=VDDA}
C {lab_pin.sym} 520 800 0 1 {name=l60 lab=VDDA}
C {lab_pin.sym} 520 950 0 1 {name=l61 lab=VSSA}
C {lab_pin.sym} 520 920 0 1 {name=l62 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 800 0 0 {name=Mcross_drive_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=4.8u ng=4 m=1 as=1.272p ad=0.912p ps=9.32u pd=6.32u model=sg13_lv_pmos spiceprefix=X}
T {four fingers, drives four switch gates across the chopper row} 950 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 920 0 0 {name=Mcross_drive_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=2.4u ng=4 m=1 as=0.636p ad=0.456p ps=5.72u pd=3.92u model=sg13_lv_nmos spiceprefix=X}
N 920 830 920 860 {lab=cross}
N 920 860 920 890 {lab=cross}
N 880 800 880 860 {lab=cross_b}
N 880 860 880 920 {lab=cross_b}
C {lab_pin.sym} 880 860 0 0 {name=l63 lab=cross_b}
C {lab_pin.sym} 920 860 0 1 {name=l64 lab=cross}
C {lab_pin.sym} 920 770 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 920 800 0 1 {name=l66 lab=VDDA}
C {lab_pin.sym} 920 950 0 1 {name=l67 lab=VSSA}
C {lab_pin.sym} 920 920 0 1 {name=l68 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 800 0 0 {name=Mcross_delay_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1.2u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_pmos spiceprefix=X}
T {L=0.13u, 160 ps dead time at ff_hot from sensing the drive} 1350 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 920 0 0 {name=Mcross_delay_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
N 1320 830 1320 860 {lab=cross_delayed}
N 1320 860 1320 890 {lab=cross_delayed}
N 1280 800 1280 860 {lab=cross}
N 1280 860 1280 920 {lab=cross}
C {lab_pin.sym} 1280 860 0 0 {name=l69 lab=cross}
C {lab_pin.sym} 1320 860 0 1 {name=l70 lab=cross_delayed}
C {lab_pin.sym} 1320 770 0 1 {name=l71 lab=VDDA}
C {lab_pin.sym} 1320 800 0 1 {name=l72 lab=VDDA}
C {lab_pin.sym} 1320 950 0 1 {name=l73 lab=VSSA}
C {lab_pin.sym} 1320 920 0 1 {name=l74 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 800 0 0 {name=Mcross_late_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1.2u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_pmos spiceprefix=X}
T {L=0.13u} 1750 750 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 920 0 0 {name=Mcross_late_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_nmos spiceprefix=X}
N 1720 830 1720 860 {lab=cross_late}
N 1720 860 1720 890 {lab=cross_late}
N 1680 800 1680 860 {lab=cross_delayed}
N 1680 860 1680 920 {lab=cross_delayed}
C {lab_pin.sym} 1680 860 0 0 {name=l75 lab=cross_delayed}
C {lab_pin.sym} 1720 860 0 1 {name=l76 lab=cross_late}
C {lab_pin.sym} 1720 770 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 1720 800 0 1 {name=l78 lab=VDDA}
C {lab_pin.sym} 1720 950 0 1 {name=l79 lab=VSSA}
C {lab_pin.sym} 1720 920 0 1 {name=l80 lab=VSSA}
T {Input chopper} 400 1180 0 0 0.35 0.35 {}
T {each switch is a stacked nmos pair of 2 x 1.2u fingers and a pmos of 2 x 0.3u fingers} 400 1230 0 0 0.2 0.2 {}
T {the stack holds off leakage, and its width sets how fast the gates follow a DAC step} 400 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1440 0 0 {name=Mswitch_direct_p_n_outer format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=2.4u ng=2 m=1 as=0.816p ad=0.456p ps=6.16u pd=3.16u model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1560 0 0 {name=Mswitch_direct_p_n_inner format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=2.4u ng=2 m=1 as=0.816p ad=0.456p ps=6.16u pd=3.16u model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1500 0 1 {name=Mswitch_direct_p_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.6u ng=2 m=1 as=0.204p ad=0.114p ps=2.56u pd=1.36u model=sg13_lv_pmos spiceprefix=X}
N 520 1470 520 1530 {lab=direct_p_stack}
C {lab_pin.sym} 520 1470 0 1 {name=l81 lab=direct_p_stack}
C {lab_pin.sym} 480 1440 0 0 {name=l82 lab=direct}
C {lab_pin.sym} 520 1440 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 480 1560 0 0 {name=l84 lab=direct}
C {lab_pin.sym} 520 1560 0 1 {name=l85 lab=VSSA}
C {lab_pin.sym} 620 1500 0 1 {name=l86 lab=direct_b}
C {lab_pin.sym} 580 1500 0 0 {name=l87 lab=VDDA}
N 520 1410 520 1380 {lab=INP}
N 520 1380 550 1380 {lab=INP}
N 550 1380 580 1380 {lab=INP}
N 580 1380 580 1470 {lab=INP}
N 520 1590 520 1620 {lab=gate_p}
N 520 1620 550 1620 {lab=gate_p}
N 550 1620 580 1620 {lab=gate_p}
N 580 1620 580 1530 {lab=gate_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1440 0 0 {name=Mswitch_cross_n_n_outer format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=2.4u ng=2 m=1 as=0.816p ad=0.456p ps=6.16u pd=3.16u model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1560 0 0 {name=Mswitch_cross_n_n_inner format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=2.4u ng=2 m=1 as=0.816p ad=0.456p ps=6.16u pd=3.16u model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1500 0 1 {name=Mswitch_cross_n_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.6u ng=2 m=1 as=0.204p ad=0.114p ps=2.56u pd=1.36u model=sg13_lv_pmos spiceprefix=X}
N 720 1470 720 1530 {lab=cross_n_stack}
C {lab_pin.sym} 720 1470 0 1 {name=l88 lab=cross_n_stack}
C {lab_pin.sym} 680 1440 0 0 {name=l89 lab=cross}
C {lab_pin.sym} 720 1440 0 1 {name=l90 lab=VSSA}
C {lab_pin.sym} 680 1560 0 0 {name=l91 lab=cross}
C {lab_pin.sym} 720 1560 0 1 {name=l92 lab=VSSA}
C {lab_pin.sym} 820 1500 0 1 {name=l93 lab=cross_b}
C {lab_pin.sym} 780 1500 0 0 {name=l94 lab=VDDA}
N 720 1410 720 1380 {lab=INN}
N 720 1380 750 1380 {lab=INN}
N 750 1380 780 1380 {lab=INN}
N 780 1380 780 1470 {lab=INN}
N 720 1590 720 1620 {lab=gate_p}
N 720 1620 750 1620 {lab=gate_p}
N 750 1620 780 1620 {lab=gate_p}
N 780 1620 780 1530 {lab=gate_p}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1840 0 0 {name=Mswitch_cross_p_n_outer format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=2.4u ng=2 m=1 as=0.816p ad=0.456p ps=6.16u pd=3.16u model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1960 0 0 {name=Mswitch_cross_p_n_inner format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=2.4u ng=2 m=1 as=0.816p ad=0.456p ps=6.16u pd=3.16u model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1900 0 1 {name=Mswitch_cross_p_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.6u ng=2 m=1 as=0.204p ad=0.114p ps=2.56u pd=1.36u model=sg13_lv_pmos spiceprefix=X}
N 520 1870 520 1930 {lab=cross_p_stack}
C {lab_pin.sym} 520 1870 0 1 {name=l95 lab=cross_p_stack}
C {lab_pin.sym} 480 1840 0 0 {name=l96 lab=cross}
C {lab_pin.sym} 520 1840 0 1 {name=l97 lab=VSSA}
C {lab_pin.sym} 480 1960 0 0 {name=l98 lab=cross}
C {lab_pin.sym} 520 1960 0 1 {name=l99 lab=VSSA}
C {lab_pin.sym} 620 1900 0 1 {name=l100 lab=cross_b}
C {lab_pin.sym} 580 1900 0 0 {name=l101 lab=VDDA}
N 520 1810 520 1780 {lab=INP}
N 520 1780 550 1780 {lab=INP}
N 550 1780 580 1780 {lab=INP}
N 580 1780 580 1870 {lab=INP}
N 520 1990 520 2020 {lab=gate_n}
N 520 2020 550 2020 {lab=gate_n}
N 550 2020 580 2020 {lab=gate_n}
N 580 2020 580 1930 {lab=gate_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1840 0 0 {name=Mswitch_direct_n_n_outer format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=2.4u ng=2 m=1 as=0.816p ad=0.456p ps=6.16u pd=3.16u model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 1960 0 0 {name=Mswitch_direct_n_n_inner format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=2.4u ng=2 m=1 as=0.816p ad=0.456p ps=6.16u pd=3.16u model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 1900 0 1 {name=Mswitch_direct_n_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.6u ng=2 m=1 as=0.204p ad=0.114p ps=2.56u pd=1.36u model=sg13_lv_pmos spiceprefix=X}
N 720 1870 720 1930 {lab=direct_n_stack}
C {lab_pin.sym} 720 1870 0 1 {name=l102 lab=direct_n_stack}
C {lab_pin.sym} 680 1840 0 0 {name=l103 lab=direct}
C {lab_pin.sym} 720 1840 0 1 {name=l104 lab=VSSA}
C {lab_pin.sym} 680 1960 0 0 {name=l105 lab=direct}
C {lab_pin.sym} 720 1960 0 1 {name=l106 lab=VSSA}
C {lab_pin.sym} 820 1900 0 1 {name=l107 lab=direct_b}
C {lab_pin.sym} 780 1900 0 0 {name=l108 lab=VDDA}
N 720 1810 720 1780 {lab=INN}
N 720 1780 750 1780 {lab=INN}
N 750 1780 780 1780 {lab=INN}
N 780 1780 780 1870 {lab=INN}
N 720 1990 720 2020 {lab=gate_n}
N 720 2020 750 2020 {lab=gate_n}
N 750 2020 780 2020 {lab=gate_n}
N 780 2020 780 1930 {lab=gate_n}
N 400 1340 550 1340 {lab=INP}
N 550 1340 550 1380 {lab=INP}
N 400 1340 400 1740 {lab=INP}
N 400 1740 550 1740 {lab=INP}
N 550 1740 550 1780 {lab=INP}
N 350 1300 750 1300 {lab=INN}
N 750 1300 750 1380 {lab=INN}
N 750 1300 850 1300 {lab=INN}
N 850 1300 850 1740 {lab=INN}
N 850 1740 750 1740 {lab=INN}
N 750 1740 750 1780 {lab=INN}
N 550 1620 550 1660 {lab=gate_p}
N 550 1660 750 1660 {lab=gate_p}
N 750 1620 750 1660 {lab=gate_p}
N 550 2020 550 2060 {lab=gate_n}
N 550 2060 750 2060 {lab=gate_n}
N 750 2020 750 2060 {lab=gate_n}
T {Preamplifier} 1000 1300 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1400 0 0 {name=Mtail format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=80u ng=80 m=1 as=15.5p ad=15.2p ps=113u pd=110.4u model=sg13_lv_pmos spiceprefix=X}
T {80 fingers of the bias unit 1u/0.5u, 80 uA fast and 3.6 uA slow} 1260 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 1400 0 0 {name=l109 lab=VBP}
C {lab_pin.sym} 1220 1370 0 1 {name=l110 lab=VDDA}
C {lab_pin.sym} 1220 1400 0 1 {name=l111 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 1560 0 0 {name=Minput_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.2u w=48u ng=8 m=1 as=10.92p ad=9.12p ps=63.64u pd=51.04u model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 1560 0 1 {name=Minput_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.2u w=48u ng=8 m=1 as=10.92p ad=9.12p ps=63.64u pd=51.04u model=sg13_lv_pmos spiceprefix=X}
T {8 fingers of 6u/0.2u, moderate inversion in fast mode for gm per uA} 1460 1520 0 0 0.2 0.2 {}
N 1220 1430 1220 1480 {lab=common}
N 1220 1480 1120 1480 {lab=common}
N 1120 1480 1120 1530 {lab=common}
N 1220 1480 1320 1480 {lab=common}
N 1320 1480 1320 1530 {lab=common}
C {lab_pin.sym} 1220 1480 0 1 {name=l112 lab=common}
C {lab_pin.sym} 1120 1560 0 0 {name=l113 lab=common}
C {lab_pin.sym} 1320 1560 0 1 {name=l114 lab=common}
N 750 1660 1000 1660 {lab=gate_p}
N 1000 1660 1000 1560 {lab=gate_p}
N 1000 1560 1080 1560 {lab=gate_p}
N 750 2060 1440 2060 {lab=gate_n}
N 1440 2060 1440 1560 {lab=gate_n}
N 1440 1560 1360 1560 {lab=gate_n}
C {lab_pin.sym} 1000 1660 0 0 {name=l115 lab=gate_p}
C {lab_pin.sym} 1440 2060 0 1 {name=l116 lab=gate_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 1760 0 0 {name=Mload_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=3.2u ng=16 m=1 as=0.668p ad=0.608p ps=10.28u pd=9.28u model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1190 1760 0 1 {name=Mcross_load_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=2.8u ng=14 m=1 as=0.592p ad=0.532p ps=9.12u pd=8.12u model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1760 0 0 {name=Mcross_load_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=2.8u ng=14 m=1 as=0.592p ad=0.532p ps=9.12u pd=8.12u model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 1760 0 1 {name=Mload_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=3.2u ng=16 m=1 as=0.668p ad=0.608p ps=10.28u pd=9.28u model=sg13_lv_nmos spiceprefix=X}
T {diodes 16 and cross pair 14 fingers of 0.2u/0.5u, the ratio 0.875 sets a gain near 10} 1460 1720 0 0 0.2 0.2 {}
N 1120 1590 1120 1650 {lab=pre_p}
N 1120 1650 1120 1730 {lab=pre_p}
N 1120 1650 1060 1650 {lab=pre_p}
N 1060 1650 1060 1760 {lab=pre_p}
N 1060 1760 1080 1760 {lab=pre_p}
N 1120 1650 1170 1650 {lab=pre_p}
N 1170 1650 1170 1730 {lab=pre_p}
N 1320 1590 1320 1650 {lab=pre_n}
N 1320 1650 1320 1730 {lab=pre_n}
N 1320 1650 1380 1650 {lab=pre_n}
N 1380 1650 1380 1760 {lab=pre_n}
N 1380 1760 1360 1760 {lab=pre_n}
N 1320 1650 1270 1650 {lab=pre_n}
N 1270 1650 1270 1730 {lab=pre_n}
C {lab_pin.sym} 1060 1650 0 0 {name=l117 lab=pre_p}
C {lab_pin.sym} 1380 1650 0 1 {name=l118 lab=pre_n}
C {lab_pin.sym} 1210 1760 0 1 {name=l119 lab=pre_n}
C {lab_pin.sym} 1230 1760 0 0 {name=l120 lab=pre_p}
C {lab_pin.sym} 1120 1790 0 1 {name=l121 lab=VSSA}
C {lab_pin.sym} 1120 1760 0 1 {name=l122 lab=VSSA}
C {lab_pin.sym} 1170 1790 0 1 {name=l123 lab=VSSA}
C {lab_pin.sym} 1170 1760 0 1 {name=l124 lab=VSSA}
C {lab_pin.sym} 1270 1790 0 1 {name=l125 lab=VSSA}
C {lab_pin.sym} 1270 1760 0 1 {name=l126 lab=VSSA}
C {lab_pin.sym} 1320 1790 0 1 {name=l127 lab=VSSA}
C {lab_pin.sym} 1320 1760 0 1 {name=l128 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1600 1400 0 0 {name=Cneutral_p model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
T {22 fF cancels the pair Miller load and lowers the input capacitance} 1630 1350 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1370 0 0 {name=l129 lab=gate_p}
C {lab_pin.sym} 1600 1430 0 0 {name=l130 lab=pre_n}
C {sg13g2_pr/cap_cmim.sym} 1900 1400 0 0 {name=Cneutral_n model=cap_cmim w=3.8u l=3.8u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1370 0 0 {name=l131 lab=gate_n}
C {lab_pin.sym} 1900 1430 0 0 {name=l132 lab=pre_p}
C {sg13g2_pr/cap_cmim.sym} 1600 1900 0 0 {name=Cload_p model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
T {10 fF, with the drawn wiring sets the preamp noise bandwidth} 1630 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 1600 1870 0 0 {name=l133 lab=pre_p}
C {lab_pin.sym} 1600 1930 0 0 {name=l134 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1900 1900 0 0 {name=Cload_n model=cap_cmim w=2.6u l=2.6u m=1 spiceprefix=X}
C {lab_pin.sym} 1900 1870 0 0 {name=l135 lab=pre_n}
C {lab_pin.sym} 1900 1930 0 0 {name=l136 lab=VSSA}
T {StrongARM latch} 1000 2080 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 2200 0 0 {name=Mclock_bar_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=8u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u model=sg13_lv_pmos spiceprefix=X}
T {four fingers, drives the tail and four resets} 650 2150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 2320 0 0 {name=Mclock_bar_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=4u ng=4 m=1 as=1.06p ad=0.76p ps=8.12u pd=5.52u model=sg13_lv_nmos spiceprefix=X}
N 620 2230 620 2260 {lab=latch_b}
N 620 2260 620 2290 {lab=latch_b}
N 580 2200 580 2260 {lab=LATCH}
N 580 2260 580 2320 {lab=LATCH}
C {lab_pin.sym} 580 2260 0 0 {name=l137 lab=LATCH}
C {lab_pin.sym} 620 2260 0 1 {name=l138 lab=latch_b}
C {lab_pin.sym} 620 2170 0 1 {name=l139 lab=VDDA}
C {lab_pin.sym} 620 2200 0 1 {name=l140 lab=VDDA}
C {lab_pin.sym} 620 2350 0 1 {name=l141 lab=VSSA}
C {lab_pin.sym} 620 2320 0 1 {name=l142 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 2200 0 0 {name=Mlatch_tail format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=32u ng=16 m=1 as=6.68p ad=6.08p ps=42.68u pd=38.08u model=sg13_lv_pmos spiceprefix=X}
T {16 fingers of 2u} 1260 2150 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 2200 0 0 {name=l143 lab=latch_b}
C {lab_pin.sym} 1220 2170 0 1 {name=l144 lab=VDDA}
C {lab_pin.sym} 1220 2200 0 1 {name=l145 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2340 0 0 {name=Mlatch_input_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=16u ng=8 m=1 as=3.64p ad=3.04p ps=23.64u pd=19.04u model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 2340 0 1 {name=Mlatch_input_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=16u ng=8 m=1 as=3.64p ad=3.04p ps=23.64u pd=19.04u model=sg13_lv_pmos spiceprefix=X}
T {8 fingers of 2u, half the tail} 1460 2300 0 0 0.2 0.2 {}
N 1220 2230 1220 2270 {lab=latch_tail}
N 1220 2270 1120 2270 {lab=latch_tail}
N 1120 2270 1120 2310 {lab=latch_tail}
N 1220 2270 1320 2270 {lab=latch_tail}
N 1320 2270 1320 2310 {lab=latch_tail}
C {lab_pin.sym} 1220 2270 0 1 {name=l146 lab=latch_tail}
C {lab_pin.sym} 1120 2340 0 0 {name=l147 lab=VDDA}
C {lab_pin.sym} 1320 2340 0 1 {name=l148 lab=VDDA}
N 1060 1760 1060 2340 {lab=pre_p}
N 1060 2340 1080 2340 {lab=pre_p}
N 1380 1760 1380 2340 {lab=pre_n}
N 1380 2340 1360 2340 {lab=pre_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 2460 0 0 {name=Mlatch_up_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=4u ng=4 m=1 as=1.06p ad=0.76p ps=8.12u pd=5.52u model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1340 2460 0 1 {name=Mlatch_up_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=4u ng=4 m=1 as=1.06p ad=0.76p ps=8.12u pd=5.52u model=sg13_lv_pmos spiceprefix=X}
T {pmos pair 4 fingers of 1u, twice the nmos width} 1460 2420 0 0 0.2 0.2 {}
N 1120 2370 1120 2400 {lab=latch_int_p}
N 1120 2400 1120 2430 {lab=latch_int_p}
N 1320 2370 1320 2400 {lab=latch_int_n}
N 1320 2400 1320 2430 {lab=latch_int_n}
C {lab_pin.sym} 1120 2400 0 0 {name=l149 lab=latch_int_p}
C {lab_pin.sym} 1320 2400 0 1 {name=l150 lab=latch_int_n}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 2580 0 0 {name=Mlatch_down_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=2u ng=4 m=1 as=0.53p ad=0.38p ps=5.12u pd=3.52u model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1340 2580 0 1 {name=Mlatch_down_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=2u ng=4 m=1 as=0.53p ad=0.38p ps=5.12u pd=3.52u model=sg13_lv_nmos spiceprefix=X}
T {nmos pair 4 fingers of 0.5u, regenerates once the outputs pass Vtn} 1460 2540 0 0 0.2 0.2 {}
N 1120 2490 1120 2520 {lab=decision_p}
N 1120 2520 1120 2550 {lab=decision_p}
N 1320 2490 1320 2520 {lab=decision_n}
N 1320 2520 1320 2550 {lab=decision_n}
C {lab_pin.sym} 1120 2520 0 0 {name=l151 lab=decision_p}
C {lab_pin.sym} 1320 2520 0 1 {name=l152 lab=decision_n}
C {lab_pin.sym} 1080 2460 0 0 {name=l153 lab=decision_n}
C {lab_pin.sym} 1080 2580 0 0 {name=l154 lab=decision_n}
C {lab_pin.sym} 1360 2460 0 1 {name=l155 lab=decision_p}
C {lab_pin.sym} 1360 2580 0 1 {name=l156 lab=decision_p}
C {lab_pin.sym} 1120 2460 0 0 {name=l157 lab=VDDA}
C {lab_pin.sym} 1320 2460 0 1 {name=l158 lab=VDDA}
C {lab_pin.sym} 1120 2610 0 0 {name=l159 lab=VSSA}
C {lab_pin.sym} 1120 2580 0 0 {name=l160 lab=VSSA}
C {lab_pin.sym} 1320 2610 0 0 {name=l161 lab=VSSA}
C {lab_pin.sym} 1320 2580 0 0 {name=l162 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 2460 0 0 {name=Mreset_decision_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
T {minimum load, resets within the low phase} 1750 2410 0 0 0.2 0.2 {}
C {lab_pin.sym} 1720 2430 0 1 {name=l163 lab=decision_p}
C {lab_pin.sym} 1680 2460 0 0 {name=l164 lab=latch_b}
C {lab_pin.sym} 1720 2490 0 1 {name=l165 lab=VSSA}
C {lab_pin.sym} 1720 2460 0 1 {name=l166 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 1860 2460 0 0 {name=Mreset_decision_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1880 2430 0 1 {name=l167 lab=decision_n}
C {lab_pin.sym} 1840 2460 0 0 {name=l168 lab=latch_b}
C {lab_pin.sym} 1880 2490 0 1 {name=l169 lab=VSSA}
C {lab_pin.sym} 1880 2460 0 1 {name=l170 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2020 2460 0 0 {name=Mreset_internal_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2040 2430 0 1 {name=l171 lab=latch_int_p}
C {lab_pin.sym} 2000 2460 0 0 {name=l172 lab=latch_b}
C {lab_pin.sym} 2040 2490 0 1 {name=l173 lab=VSSA}
C {lab_pin.sym} 2040 2460 0 1 {name=l174 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 2460 0 0 {name=Mreset_internal_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2200 2430 0 1 {name=l175 lab=latch_int_n}
C {lab_pin.sym} 2160 2460 0 0 {name=l176 lab=latch_b}
C {lab_pin.sym} 2200 2490 0 1 {name=l177 lab=VSSA}
C {lab_pin.sym} 2200 2460 0 1 {name=l178 lab=VSSA}
T {Decision hold} 1000 2800 0 0 0.35 0.35 {}
N 1120 2520 940 2520 {lab=decision_p}
N 940 2520 940 2960 {lab=decision_p}
N 1320 2520 1500 2520 {lab=decision_n}
N 1500 2520 1500 2960 {lab=decision_n}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 2900 0 0 {name=Mset_bar_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up keeps the threshold above the common-mode rise} 1050 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 3020 0 0 {name=Mset_bar_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
T {strong pull-down} 1050 2970 0 0 0.2 0.2 {}
N 1020 2930 1020 2960 {lab=set_b}
N 1020 2960 1020 2990 {lab=set_b}
N 980 2900 980 2960 {lab=decision_p}
N 980 2960 980 3020 {lab=decision_p}
C {lab_pin.sym} 1020 2870 0 1 {name=l179 lab=VDDA}
C {lab_pin.sym} 1020 2900 0 1 {name=l180 lab=VDDA}
C {lab_pin.sym} 1020 3050 0 1 {name=l181 lab=VSSA}
C {lab_pin.sym} 1020 3020 0 1 {name=l182 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1440 2900 0 1 {name=Mreset_bar_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
T {weak pull-up keeps the threshold above the common-mode rise} 1110 2850 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1440 3020 0 1 {name=Mreset_bar_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
T {strong pull-down} 1110 2970 0 0 0.2 0.2 {}
N 1420 2930 1420 2960 {lab=reset_b}
N 1420 2960 1420 2990 {lab=reset_b}
N 1460 2900 1460 2960 {lab=decision_n}
N 1460 2960 1460 3020 {lab=decision_n}
C {lab_pin.sym} 1420 2870 0 0 {name=l183 lab=VDDA}
C {lab_pin.sym} 1420 2900 0 0 {name=l184 lab=VDDA}
C {lab_pin.sym} 1420 3050 0 0 {name=l185 lab=VSSA}
C {lab_pin.sym} 1420 3020 0 0 {name=l186 lab=VSSA}
N 940 2960 980 2960 {lab=decision_p}
N 1500 2960 1460 2960 {lab=decision_n}
C {lab_pin.sym} 1020 2960 0 1 {name=l187 lab=set_b}
C {lab_pin.sym} 1420 2960 0 0 {name=l188 lab=reset_b}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 3150 0 0 {name=Mhold_p_up format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
T {drives the output load} 950 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 3150 0 0 {name=Mhold_p_keep_up format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3310 0 0 {name=Mhold_p_keep format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
T {series pair, even with the pull-up} 950 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 3430 0 0 {name=Mhold_p_pull format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
N 920 3180 920 3230 {lab=OUTP}
N 920 3230 920 3280 {lab=OUTP}
N 920 3230 1080 3230 {lab=OUTP}
N 1080 3230 1080 3180 {lab=OUTP}
N 920 3340 920 3400 {lab=hold_p}
C {lab_pin.sym} 920 3340 0 1 {name=l189 lab=hold_p}
C {lab_pin.sym} 880 3150 0 0 {name=l190 lab=set_b}
C {lab_pin.sym} 880 3430 0 0 {name=l191 lab=set_b}
C {lab_pin.sym} 1040 3150 0 0 {name=l192 lab=OUTN}
C {lab_pin.sym} 880 3310 0 0 {name=l193 lab=OUTN}
C {lab_pin.sym} 920 3120 0 1 {name=l194 lab=VDDA}
C {lab_pin.sym} 920 3150 0 1 {name=l195 lab=VDDA}
C {lab_pin.sym} 1080 3120 0 1 {name=l196 lab=VDDA}
C {lab_pin.sym} 1080 3150 0 1 {name=l197 lab=VDDA}
C {lab_pin.sym} 920 3310 0 1 {name=l198 lab=VSSA}
C {lab_pin.sym} 920 3460 0 1 {name=l199 lab=VSSA}
C {lab_pin.sym} 920 3430 0 1 {name=l200 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 3150 0 0 {name=Mhold_n_up format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
T {drives the output load} 1450 3100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 3150 0 0 {name=Mhold_n_keep_up format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3310 0 0 {name=Mhold_n_keep format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
T {series pair, even with the pull-up} 1450 3260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 3430 0 0 {name=Mhold_n_pull format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
N 1420 3180 1420 3230 {lab=OUTN}
N 1420 3230 1420 3280 {lab=OUTN}
N 1420 3230 1580 3230 {lab=OUTN}
N 1580 3230 1580 3180 {lab=OUTN}
N 1420 3340 1420 3400 {lab=hold_n}
C {lab_pin.sym} 1420 3340 0 1 {name=l201 lab=hold_n}
C {lab_pin.sym} 1380 3150 0 0 {name=l202 lab=reset_b}
C {lab_pin.sym} 1380 3430 0 0 {name=l203 lab=reset_b}
C {lab_pin.sym} 1540 3150 0 0 {name=l204 lab=OUTP}
C {lab_pin.sym} 1380 3310 0 0 {name=l205 lab=OUTP}
C {lab_pin.sym} 1420 3120 0 1 {name=l206 lab=VDDA}
C {lab_pin.sym} 1420 3150 0 1 {name=l207 lab=VDDA}
C {lab_pin.sym} 1580 3120 0 1 {name=l208 lab=VDDA}
C {lab_pin.sym} 1580 3150 0 1 {name=l209 lab=VDDA}
C {lab_pin.sym} 1420 3310 0 1 {name=l210 lab=VSSA}
C {lab_pin.sym} 1420 3460 0 1 {name=l211 lab=VSSA}
C {lab_pin.sym} 1420 3430 0 1 {name=l212 lab=VSSA}
N 1080 3230 1300 3230 {lab=OUTP}
N 1580 3230 1800 3230 {lab=OUTN}
T {Preamp equalizer} 2600 1300 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1500 0 0 {name=Mequalize_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=3u ng=2 m=1 as=1.02p ad=0.57p ps=7.36u pd=3.76u model=sg13_lv_nmos spiceprefix=X}
T {shorts the preamp outputs after each decision, 6u in all for about 1 kohm at ss_cold} 2650 1450 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 1470 0 1 {name=l601 lab=pre_p}
C {lab_pin.sym} 2620 1530 0 1 {name=l602 lab=pre_n}
C {lab_pin.sym} 2580 1500 0 0 {name=l603 lab=equalize}
C {lab_pin.sym} 2620 1500 0 1 {name=l604 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1500 0 0 {name=Mequalize_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=3u ng=2 m=1 as=1.02p ad=0.57p ps=7.36u pd=3.76u model=sg13_lv_nmos spiceprefix=X}
T {mirror of Mequalize_p, so each output sees the same junctions} 3150 1450 0 0 0.2 0.2 {}
C {lab_pin.sym} 3120 1470 0 1 {name=l605 lab=pre_n}
C {lab_pin.sym} 3120 1530 0 1 {name=l606 lab=pre_p}
C {lab_pin.sym} 3080 1500 0 0 {name=l607 lab=equalize}
C {lab_pin.sym} 3120 1500 0 1 {name=l608 lab=VSSA}
T {Equalizer timing} 2600 1700 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 1900 0 0 {name=Mequalize_delay_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
T {resets the delay quickly when LATCH rises} 2650 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 1930 0 1 {name=l609 lab=equalize_d1}
C {lab_pin.sym} 2620 1870 0 1 {name=l610 lab=VDDA}
C {lab_pin.sym} 2580 1900 0 0 {name=l611 lab=latch_b}
C {lab_pin.sym} 2620 1900 0 1 {name=l612 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 2020 0 0 {name=Mequalize_delay_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=2u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
T {L=2u, half of the release delay with the wiring of the drawn cell} 2650 1970 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 1990 0 1 {name=l613 lab=equalize_d1}
C {lab_pin.sym} 2620 2050 0 1 {name=l614 lab=VSSA}
C {lab_pin.sym} 2580 2020 0 0 {name=l615 lab=latch_b}
C {lab_pin.sym} 2620 2020 0 1 {name=l616 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 1900 0 0 {name=Mequalize_late_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=1.5u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_pmos spiceprefix=X}
T {L=1.5u, the other half} 3150 1850 0 0 0.2 0.2 {}
C {lab_pin.sym} 3120 1930 0 1 {name=l617 lab=latch_b_late}
C {lab_pin.sym} 3120 1870 0 1 {name=l618 lab=VDDA}
C {lab_pin.sym} 3080 1900 0 0 {name=l619 lab=equalize_d1}
C {lab_pin.sym} 3120 1900 0 1 {name=l620 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 2020 0 0 {name=Mequalize_late_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 1990 0 1 {name=l621 lab=latch_b_late}
C {lab_pin.sym} 3120 2050 0 1 {name=l622 lab=VSSA}
C {lab_pin.sym} 3080 2020 0 0 {name=l623 lab=equalize_d1}
C {lab_pin.sym} 3120 2020 0 1 {name=l624 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2250 0 0 {name=Mequalize_nor_up_a format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
T {NOR of LATCH and the delayed latch_b: high from LATCH falling to the release} 2650 2200 0 0 0.2 0.2 {}
C {lab_pin.sym} 2620 2280 0 1 {name=l625 lab=equalize_stack}
C {lab_pin.sym} 2620 2220 0 1 {name=l626 lab=VDDA}
C {lab_pin.sym} 2580 2250 0 0 {name=l627 lab=LATCH}
C {lab_pin.sym} 2620 2250 0 1 {name=l628 lab=VDDA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 2370 0 0 {name=Mequalize_nor_up_b format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2620 2400 0 1 {name=l629 lab=equalize}
C {lab_pin.sym} 2620 2340 0 1 {name=l630 lab=equalize_stack}
C {lab_pin.sym} 2580 2370 0 0 {name=l631 lab=latch_b_late}
C {lab_pin.sym} 2620 2370 0 1 {name=l632 lab=VDDA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 2250 0 0 {name=Mequalize_nor_down_a format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 2220 0 1 {name=l633 lab=equalize}
C {lab_pin.sym} 3120 2280 0 1 {name=l634 lab=VSSA}
C {lab_pin.sym} 3080 2250 0 0 {name=l635 lab=LATCH}
C {lab_pin.sym} 3120 2250 0 1 {name=l636 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 2370 0 0 {name=Mequalize_nor_down_b format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3120 2340 0 1 {name=l637 lab=equalize}
C {lab_pin.sym} 3120 2400 0 1 {name=l638 lab=VSSA}
C {lab_pin.sym} 3080 2370 0 0 {name=l639 lab=latch_b_late}
C {lab_pin.sym} 3120 2370 0 1 {name=l640 lab=VSSA}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Chopped comparator} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=INP}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=INN}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=CHOP}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=LATCH}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=VBP}
C {opin.sym} -300 10 0 0 {name=p8 lab=OUTP}
C {opin.sym} -300 40 0 0 {name=p9 lab=OUTN}
T {Chopper phases} 0 40 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MCIN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l1 lab=CHOP}
C {lab_pin.sym} 20 70 0 1 {name=l2 lab=chop_b}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=VSSA}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VSSA}
T {minimum size, two gate loads} 70 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 100 0 0 {name=MCIP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 100 0 0 {name=l5 lab=CHOP}
C {lab_pin.sym} 780 70 0 1 {name=l6 lab=VDDA}
C {lab_pin.sym} 780 130 0 1 {name=l7 lab=chop_b}
C {lab_pin.sym} 780 100 0 1 {name=l8 lab=VDDA}
T {twice the nmos width for equal edges} 830 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 100 0 0 {name=MNDNA format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 100 0 0 {name=l9 lab=CHOP}
C {lab_pin.sym} 1540 70 0 1 {name=l10 lab=direct_x}
C {lab_pin.sym} 1540 130 0 1 {name=l11 lab=VSSA}
C {lab_pin.sym} 1540 100 0 1 {name=l12 lab=VSSA}
T {minimum size} 1590 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 100 0 0 {name=MNDNB format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 100 0 0 {name=l13 lab=cross_late}
C {lab_pin.sym} 2300 70 0 1 {name=l14 lab=direct_x}
C {lab_pin.sym} 2300 130 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 2300 100 0 1 {name=l16 lab=VSSA}
T {minimum size} 2350 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 300 0 0 {name=MNDPA format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1.2u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l17 lab=CHOP}
C {lab_pin.sym} 20 270 0 1 {name=l18 lab=VDDA}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=direct_s}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VDDA}
T {series pair at double width} 70 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 300 0 0 {name=MNDPB format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1.2u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 300 0 0 {name=l21 lab=cross_late}
C {lab_pin.sym} 780 270 0 1 {name=l22 lab=direct_s}
C {lab_pin.sym} 780 330 0 1 {name=l23 lab=direct_x}
C {lab_pin.sym} 780 300 0 1 {name=l24 lab=VDDA}
T {series pair at double width} 830 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 300 0 0 {name=MDBN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 300 0 0 {name=l25 lab=direct_x}
C {lab_pin.sym} 1540 270 0 1 {name=l26 lab=direct_b}
C {lab_pin.sym} 1540 330 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 1540 300 0 1 {name=l28 lab=VSSA}
T {minimum size, four gate loads} 1590 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 300 0 0 {name=MDBP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 300 0 0 {name=l29 lab=direct_x}
C {lab_pin.sym} 2300 270 0 1 {name=l30 lab=VDDA}
C {lab_pin.sym} 2300 330 0 1 {name=l31 lab=direct_b}
C {lab_pin.sym} 2300 300 0 1 {name=l32 lab=VDDA}
T {twice the nmos width for equal edges} 2350 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=MDDN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l33 lab=direct_b}
C {lab_pin.sym} 20 470 0 1 {name=l34 lab=direct}
C {lab_pin.sym} 20 530 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 20 500 0 1 {name=l36 lab=VSSA}
T {drives four switch gates} 70 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 500 0 0 {name=MDDP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 500 0 0 {name=l37 lab=direct_b}
C {lab_pin.sym} 780 470 0 1 {name=l38 lab=VDDA}
C {lab_pin.sym} 780 530 0 1 {name=l39 lab=direct}
C {lab_pin.sym} 780 500 0 1 {name=l40 lab=VDDA}
T {twice the nmos width for equal edges} 830 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 500 0 0 {name=MDEN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 500 0 0 {name=l41 lab=direct}
C {lab_pin.sym} 1540 470 0 1 {name=l42 lab=direct_d}
C {lab_pin.sym} 1540 530 0 1 {name=l43 lab=VSSA}
C {lab_pin.sym} 1540 500 0 1 {name=l44 lab=VSSA}
T {L=0.5u delays the feedback, 230 ps dead time at ff_hot} 1590 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 500 0 0 {name=MDEP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 500 0 0 {name=l45 lab=direct}
C {lab_pin.sym} 2300 470 0 1 {name=l46 lab=VDDA}
C {lab_pin.sym} 2300 530 0 1 {name=l47 lab=direct_d}
C {lab_pin.sym} 2300 500 0 1 {name=l48 lab=VDDA}
T {L=0.5u delays the feedback, 230 ps dead time at ff_hot} 2350 460 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=MDFN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l49 lab=direct_d}
C {lab_pin.sym} 20 670 0 1 {name=l50 lab=direct_late}
C {lab_pin.sym} 20 730 0 1 {name=l51 lab=VSSA}
C {lab_pin.sym} 20 700 0 1 {name=l52 lab=VSSA}
T {L=0.5u delays the feedback, 230 ps dead time at ff_hot} 70 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 700 0 0 {name=MDFP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 700 0 0 {name=l53 lab=direct_d}
C {lab_pin.sym} 780 670 0 1 {name=l54 lab=VDDA}
C {lab_pin.sym} 780 730 0 1 {name=l55 lab=direct_late}
C {lab_pin.sym} 780 700 0 1 {name=l56 lab=VDDA}
T {L=0.5u delays the feedback, 230 ps dead time at ff_hot} 830 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 700 0 0 {name=MNCNA format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 700 0 0 {name=l57 lab=chop_b}
C {lab_pin.sym} 1540 670 0 1 {name=l58 lab=cross_x}
C {lab_pin.sym} 1540 730 0 1 {name=l59 lab=VSSA}
C {lab_pin.sym} 1540 700 0 1 {name=l60 lab=VSSA}
T {minimum size} 1590 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 700 0 0 {name=MNCNB format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 700 0 0 {name=l61 lab=direct_late}
C {lab_pin.sym} 2300 670 0 1 {name=l62 lab=cross_x}
C {lab_pin.sym} 2300 730 0 1 {name=l63 lab=VSSA}
C {lab_pin.sym} 2300 700 0 1 {name=l64 lab=VSSA}
T {minimum size} 2350 660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 900 0 0 {name=MNCPA format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1.2u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 900 0 0 {name=l65 lab=chop_b}
C {lab_pin.sym} 20 870 0 1 {name=l66 lab=VDDA}
C {lab_pin.sym} 20 930 0 1 {name=l67 lab=cross_s}
C {lab_pin.sym} 20 900 0 1 {name=l68 lab=VDDA}
T {series pair at double width} 70 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 900 0 0 {name=MNCPB format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1.2u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 900 0 0 {name=l69 lab=direct_late}
C {lab_pin.sym} 780 870 0 1 {name=l70 lab=cross_s}
C {lab_pin.sym} 780 930 0 1 {name=l71 lab=cross_x}
C {lab_pin.sym} 780 900 0 1 {name=l72 lab=VDDA}
T {series pair at double width} 830 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 900 0 0 {name=MCBN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 900 0 0 {name=l73 lab=cross_x}
C {lab_pin.sym} 1540 870 0 1 {name=l74 lab=cross_b}
C {lab_pin.sym} 1540 930 0 1 {name=l75 lab=VSSA}
C {lab_pin.sym} 1540 900 0 1 {name=l76 lab=VSSA}
T {minimum size, four gate loads} 1590 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 900 0 0 {name=MCBP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 900 0 0 {name=l77 lab=cross_x}
C {lab_pin.sym} 2300 870 0 1 {name=l78 lab=VDDA}
C {lab_pin.sym} 2300 930 0 1 {name=l79 lab=cross_b}
C {lab_pin.sym} 2300 900 0 1 {name=l80 lab=VDDA}
T {twice the nmos width for equal edges} 2350 860 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1100 0 0 {name=MCCN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l81 lab=cross_b}
C {lab_pin.sym} 20 1070 0 1 {name=l82 lab=cross}
C {lab_pin.sym} 20 1130 0 1 {name=l83 lab=VSSA}
C {lab_pin.sym} 20 1100 0 1 {name=l84 lab=VSSA}
T {drives four switch gates} 70 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1100 0 0 {name=MCCP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1100 0 0 {name=l85 lab=cross_b}
C {lab_pin.sym} 780 1070 0 1 {name=l86 lab=VDDA}
C {lab_pin.sym} 780 1130 0 1 {name=l87 lab=cross}
C {lab_pin.sym} 780 1100 0 1 {name=l88 lab=VDDA}
T {twice the nmos width for equal edges} 830 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1100 0 0 {name=MCEN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1100 0 0 {name=l89 lab=cross}
C {lab_pin.sym} 1540 1070 0 1 {name=l90 lab=cross_d}
C {lab_pin.sym} 1540 1130 0 1 {name=l91 lab=VSSA}
C {lab_pin.sym} 1540 1100 0 1 {name=l92 lab=VSSA}
T {L=0.5u delays the feedback, 230 ps dead time at ff_hot} 1590 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1100 0 0 {name=MCEP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 1100 0 0 {name=l93 lab=cross}
C {lab_pin.sym} 2300 1070 0 1 {name=l94 lab=VDDA}
C {lab_pin.sym} 2300 1130 0 1 {name=l95 lab=cross_d}
C {lab_pin.sym} 2300 1100 0 1 {name=l96 lab=VDDA}
T {L=0.5u delays the feedback, 230 ps dead time at ff_hot} 2350 1060 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=MCFN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1300 0 0 {name=l97 lab=cross_d}
C {lab_pin.sym} 20 1270 0 1 {name=l98 lab=cross_late}
C {lab_pin.sym} 20 1330 0 1 {name=l99 lab=VSSA}
C {lab_pin.sym} 20 1300 0 1 {name=l100 lab=VSSA}
T {L=0.5u delays the feedback, 230 ps dead time at ff_hot} 70 1260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1300 0 0 {name=MCFP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1300 0 0 {name=l101 lab=cross_d}
C {lab_pin.sym} 780 1270 0 1 {name=l102 lab=VDDA}
C {lab_pin.sym} 780 1330 0 1 {name=l103 lab=cross_late}
C {lab_pin.sym} 780 1300 0 1 {name=l104 lab=VDDA}
T {L=0.5u delays the feedback, 230 ps dead time at ff_hot} 830 1260 0 0 0.2 0.2 {}
T {Input chopper} 0 1560 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1620 0 0 {name=MSPDNA format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1620 0 0 {name=l105 lab=direct}
C {lab_pin.sym} 20 1590 0 1 {name=l106 lab=INP}
C {lab_pin.sym} 20 1650 0 1 {name=l107 lab=stack_pd}
C {lab_pin.sym} 20 1620 0 1 {name=l108 lab=VSSA}
T {stacked pair holds off leakage to 16 pA at ff_hot} 70 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1620 0 0 {name=MSPDNB format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 1620 0 0 {name=l109 lab=direct}
C {lab_pin.sym} 780 1590 0 1 {name=l110 lab=stack_pd}
C {lab_pin.sym} 780 1650 0 1 {name=l111 lab=gate_p}
C {lab_pin.sym} 780 1620 0 1 {name=l112 lab=VSSA}
T {stacked pair holds off leakage to 16 pA at ff_hot} 830 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 1620 0 0 {name=MSPDP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 1620 0 0 {name=l113 lab=direct_b}
C {lab_pin.sym} 1540 1590 0 1 {name=l114 lab=gate_p}
C {lab_pin.sym} 1540 1650 0 1 {name=l115 lab=INP}
C {lab_pin.sym} 1540 1620 0 1 {name=l116 lab=VDDA}
T {passes inputs above 0.5 V, small for junction leakage} 1590 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1620 0 0 {name=MSNDNA format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1620 0 0 {name=l117 lab=direct}
C {lab_pin.sym} 2300 1590 0 1 {name=l118 lab=INN}
C {lab_pin.sym} 2300 1650 0 1 {name=l119 lab=stack_nd}
C {lab_pin.sym} 2300 1620 0 1 {name=l120 lab=VSSA}
T {stacked pair holds off leakage to 16 pA at ff_hot} 2350 1580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=MSNDNB format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1820 0 0 {name=l121 lab=direct}
C {lab_pin.sym} 20 1790 0 1 {name=l122 lab=stack_nd}
C {lab_pin.sym} 20 1850 0 1 {name=l123 lab=gate_n}
C {lab_pin.sym} 20 1820 0 1 {name=l124 lab=VSSA}
T {stacked pair holds off leakage to 16 pA at ff_hot} 70 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1820 0 0 {name=MSNDP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 1820 0 0 {name=l125 lab=direct_b}
C {lab_pin.sym} 780 1790 0 1 {name=l126 lab=gate_n}
C {lab_pin.sym} 780 1850 0 1 {name=l127 lab=INN}
C {lab_pin.sym} 780 1820 0 1 {name=l128 lab=VDDA}
T {passes inputs above 0.5 V, small for junction leakage} 830 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 1820 0 0 {name=MSPCNA format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 1820 0 0 {name=l129 lab=cross}
C {lab_pin.sym} 1540 1790 0 1 {name=l130 lab=INP}
C {lab_pin.sym} 1540 1850 0 1 {name=l131 lab=stack_pc}
C {lab_pin.sym} 1540 1820 0 1 {name=l132 lab=VSSA}
T {stacked pair holds off leakage to 16 pA at ff_hot} 1590 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1820 0 0 {name=MSPCNB format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 1820 0 0 {name=l133 lab=cross}
C {lab_pin.sym} 2300 1790 0 1 {name=l134 lab=stack_pc}
C {lab_pin.sym} 2300 1850 0 1 {name=l135 lab=gate_n}
C {lab_pin.sym} 2300 1820 0 1 {name=l136 lab=VSSA}
T {stacked pair holds off leakage to 16 pA at ff_hot} 2350 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2020 0 0 {name=MSPCP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2020 0 0 {name=l137 lab=cross_b}
C {lab_pin.sym} 20 1990 0 1 {name=l138 lab=gate_n}
C {lab_pin.sym} 20 2050 0 1 {name=l139 lab=INP}
C {lab_pin.sym} 20 2020 0 1 {name=l140 lab=VDDA}
T {passes inputs above 0.5 V, small for junction leakage} 70 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2020 0 0 {name=MSNCNA format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2020 0 0 {name=l141 lab=cross}
C {lab_pin.sym} 780 1990 0 1 {name=l142 lab=INN}
C {lab_pin.sym} 780 2050 0 1 {name=l143 lab=stack_nc}
C {lab_pin.sym} 780 2020 0 1 {name=l144 lab=VSSA}
T {stacked pair holds off leakage to 16 pA at ff_hot} 830 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 2020 0 0 {name=MSNCNB format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2020 0 0 {name=l145 lab=cross}
C {lab_pin.sym} 1540 1990 0 1 {name=l146 lab=stack_nc}
C {lab_pin.sym} 1540 2050 0 1 {name=l147 lab=gate_p}
C {lab_pin.sym} 1540 2020 0 1 {name=l148 lab=VSSA}
T {stacked pair holds off leakage to 16 pA at ff_hot} 1590 1980 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 2020 0 0 {name=MSNCP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 2020 0 0 {name=l149 lab=cross_b}
C {lab_pin.sym} 2300 1990 0 1 {name=l150 lab=gate_p}
C {lab_pin.sym} 2300 2050 0 1 {name=l151 lab=INN}
C {lab_pin.sym} 2300 2020 0 1 {name=l152 lab=VDDA}
T {passes inputs above 0.5 V, small for junction leakage} 2350 1980 0 0 0.2 0.2 {}
T {Preamplifier} 0 2280 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2340 0 0 {name=MTAIL format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=60u ng=30 m=1 as=12p ad=11.4p ps=76u pd=71.4u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 2340 0 0 {name=l153 lab=VBP}
C {lab_pin.sym} 20 2310 0 1 {name=l154 lab=VDDA}
C {lab_pin.sym} 20 2370 0 1 {name=l155 lab=common}
C {lab_pin.sym} 20 2340 0 1 {name=l156 lab=VDDA}
T {30 bias units give 30 uA fast and 1.5 uA slow} 70 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 2340 0 0 {name=MINP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.2u w=24u ng=3 m=1 as=5.76p ad=5.76p ps=33.44u pd=33.44u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 2340 0 0 {name=l157 lab=gate_p}
C {lab_pin.sym} 780 2310 0 1 {name=l158 lab=common}
C {lab_pin.sym} 780 2370 0 1 {name=l159 lab=pre_p}
C {lab_pin.sym} 780 2340 0 1 {name=l160 lab=common}
T {wide for weak inversion, keeps the tail saturated at ss_cold, L=0.2u has the lowest threshold} 830 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 2340 0 0 {name=MINN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.2u w=24u ng=3 m=1 as=5.76p ad=5.76p ps=33.44u pd=33.44u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 2340 0 0 {name=l161 lab=gate_n}
C {lab_pin.sym} 1540 2310 0 1 {name=l162 lab=common}
C {lab_pin.sym} 1540 2370 0 1 {name=l163 lab=pre_n}
C {lab_pin.sym} 1540 2340 0 1 {name=l164 lab=common}
T {wide for weak inversion, keeps the tail saturated at ss_cold, L=0.2u has the lowest threshold} 1590 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 2340 0 0 {name=MLP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 2340 0 0 {name=l165 lab=pre_p}
C {lab_pin.sym} 2300 2310 0 1 {name=l166 lab=pre_p}
C {lab_pin.sym} 2300 2370 0 1 {name=l167 lab=VSSA}
C {lab_pin.sym} 2300 2340 0 1 {name=l168 lab=VSSA}
T {sets the output common mode near 0.45 V} 2350 2300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2540 0 0 {name=MLN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 2540 0 0 {name=l169 lab=pre_n}
C {lab_pin.sym} 20 2510 0 1 {name=l170 lab=pre_n}
C {lab_pin.sym} 20 2570 0 1 {name=l171 lab=VSSA}
C {lab_pin.sym} 20 2540 0 1 {name=l172 lab=VSSA}
T {sets the output common mode near 0.45 V} 70 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 2540 0 0 {name=MXP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=1.2u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 2540 0 0 {name=l173 lab=pre_n}
C {lab_pin.sym} 780 2510 0 1 {name=l174 lab=pre_p}
C {lab_pin.sym} 780 2570 0 1 {name=l175 lab=VSSA}
C {lab_pin.sym} 780 2540 0 1 {name=l176 lab=VSSA}
T {0.6 of the diode raises the gain to about 4} 830 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 2540 0 0 {name=MXN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=1.2u ng=1 m=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 2540 0 0 {name=l177 lab=pre_p}
C {lab_pin.sym} 1540 2510 0 1 {name=l178 lab=pre_n}
C {lab_pin.sym} 1540 2570 0 1 {name=l179 lab=VSSA}
C {lab_pin.sym} 1540 2540 0 1 {name=l180 lab=VSSA}
T {0.6 of the diode raises the gain to about 4} 1590 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2280 2540 0 0 {name=CNP model=cap_cmim w=3.4u l=3.4u m=1 spiceprefix=X}
C {lab_pin.sym} 2280 2510 0 1 {name=l181 lab=gate_p}
C {lab_pin.sym} 2280 2570 0 1 {name=l182 lab=pre_n}
T {18 fF cancels most of the pair Miller load, halving the gate settling time} 2350 2500 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 2740 0 0 {name=CNN model=cap_cmim w=3.4u l=3.4u m=1 spiceprefix=X}
C {lab_pin.sym} 0 2710 0 1 {name=l183 lab=gate_n}
C {lab_pin.sym} 0 2770 0 1 {name=l184 lab=pre_p}
T {18 fF cancels most of the pair Miller load, halving the gate settling time} 70 2700 0 0 0.2 0.2 {}
T {StrongARM latch} 0 3000 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3060 0 0 {name=MLIN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3060 0 0 {name=l185 lab=LATCH}
C {lab_pin.sym} 20 3030 0 1 {name=l186 lab=latch_b}
C {lab_pin.sym} 20 3090 0 1 {name=l187 lab=VSSA}
C {lab_pin.sym} 20 3060 0 1 {name=l188 lab=VSSA}
T {drives the tail and four resets} 70 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 3060 0 0 {name=MLIP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3060 0 0 {name=l189 lab=LATCH}
C {lab_pin.sym} 780 3030 0 1 {name=l190 lab=VDDA}
C {lab_pin.sym} 780 3090 0 1 {name=l191 lab=latch_b}
C {lab_pin.sym} 780 3060 0 1 {name=l192 lab=VDDA}
T {drives the tail and four resets} 830 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 3060 0 0 {name=MSAT format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=8u ng=1 m=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 3060 0 0 {name=l193 lab=latch_b}
C {lab_pin.sym} 1540 3030 0 1 {name=l194 lab=VDDA}
C {lab_pin.sym} 1540 3090 0 1 {name=l195 lab=sa_tail}
C {lab_pin.sym} 1540 3060 0 1 {name=l196 lab=VDDA}
T {sized for 1.2 ns at ss_cold and 100 fJ a decision} 1590 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 3060 0 0 {name=MSAP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 3060 0 0 {name=l197 lab=pre_p}
C {lab_pin.sym} 2300 3030 0 1 {name=l198 lab=sa_tail}
C {lab_pin.sym} 2300 3090 0 1 {name=l199 lab=sa_int_p}
C {lab_pin.sym} 2300 3060 0 1 {name=l200 lab=VDDA}
T {half the tail width} 2350 3020 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 3260 0 0 {name=MSAN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=4u ng=1 m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 3260 0 0 {name=l201 lab=pre_n}
C {lab_pin.sym} 20 3230 0 1 {name=l202 lab=sa_tail}
C {lab_pin.sym} 20 3290 0 1 {name=l203 lab=sa_int_n}
C {lab_pin.sym} 20 3260 0 1 {name=l204 lab=VDDA}
T {half the tail width} 70 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 3260 0 0 {name=MSCP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3260 0 0 {name=l205 lab=dec_n}
C {lab_pin.sym} 780 3230 0 1 {name=l206 lab=sa_int_p}
C {lab_pin.sym} 780 3290 0 1 {name=l207 lab=dec_p}
C {lab_pin.sym} 780 3260 0 1 {name=l208 lab=VDDA}
T {twice the nmos width} 830 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 3260 0 0 {name=MSCN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 3260 0 0 {name=l209 lab=dec_p}
C {lab_pin.sym} 1540 3230 0 1 {name=l210 lab=sa_int_n}
C {lab_pin.sym} 1540 3290 0 1 {name=l211 lab=dec_n}
C {lab_pin.sym} 1540 3260 0 1 {name=l212 lab=VDDA}
T {twice the nmos width} 1590 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 3260 0 0 {name=MSNP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 3260 0 0 {name=l213 lab=dec_n}
C {lab_pin.sym} 2300 3230 0 1 {name=l214 lab=dec_p}
C {lab_pin.sym} 2300 3290 0 1 {name=l215 lab=VSSA}
C {lab_pin.sym} 2300 3260 0 1 {name=l216 lab=VSSA}
T {regenerates once the outputs pass Vtn} 2350 3220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3460 0 0 {name=MSNN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3460 0 0 {name=l217 lab=dec_p}
C {lab_pin.sym} 20 3430 0 1 {name=l218 lab=dec_n}
C {lab_pin.sym} 20 3490 0 1 {name=l219 lab=VSSA}
C {lab_pin.sym} 20 3460 0 1 {name=l220 lab=VSSA}
T {regenerates once the outputs pass Vtn} 70 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 3460 0 0 {name=MRDP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 3460 0 0 {name=l221 lab=latch_b}
C {lab_pin.sym} 780 3430 0 1 {name=l222 lab=dec_p}
C {lab_pin.sym} 780 3490 0 1 {name=l223 lab=VSSA}
C {lab_pin.sym} 780 3460 0 1 {name=l224 lab=VSSA}
T {minimum load, resets within the low phase} 830 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 3460 0 0 {name=MRDN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 3460 0 0 {name=l225 lab=latch_b}
C {lab_pin.sym} 1540 3430 0 1 {name=l226 lab=dec_n}
C {lab_pin.sym} 1540 3490 0 1 {name=l227 lab=VSSA}
C {lab_pin.sym} 1540 3460 0 1 {name=l228 lab=VSSA}
T {minimum load, resets within the low phase} 1590 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 3460 0 0 {name=MRIP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2260 3460 0 0 {name=l229 lab=latch_b}
C {lab_pin.sym} 2300 3430 0 1 {name=l230 lab=sa_int_p}
C {lab_pin.sym} 2300 3490 0 1 {name=l231 lab=VSSA}
C {lab_pin.sym} 2300 3460 0 1 {name=l232 lab=VSSA}
T {minimum load, resets within the low phase} 2350 3420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3660 0 0 {name=MRIN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3660 0 0 {name=l233 lab=latch_b}
C {lab_pin.sym} 20 3630 0 1 {name=l234 lab=sa_int_n}
C {lab_pin.sym} 20 3690 0 1 {name=l235 lab=VSSA}
C {lab_pin.sym} 20 3660 0 1 {name=l236 lab=VSSA}
T {minimum load, resets within the low phase} 70 3620 0 0 0.2 0.2 {}
T {Decision hold} 0 3920 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 3980 0 0 {name=MSIPN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 3980 0 0 {name=l237 lab=dec_p}
C {lab_pin.sym} 20 3950 0 1 {name=l238 lab=set_b}
C {lab_pin.sym} 20 4010 0 1 {name=l239 lab=VSSA}
C {lab_pin.sym} 20 3980 0 1 {name=l240 lab=VSSA}
T {strong pull-down} 70 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 3980 0 0 {name=MSIPP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 3980 0 0 {name=l241 lab=dec_p}
C {lab_pin.sym} 780 3950 0 1 {name=l242 lab=VDDA}
C {lab_pin.sym} 780 4010 0 1 {name=l243 lab=set_b}
C {lab_pin.sym} 780 3980 0 1 {name=l244 lab=VDDA}
T {weak pull-up keeps the threshold above the common-mode rise} 830 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 3980 0 0 {name=MSINN format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1500 3980 0 0 {name=l245 lab=dec_n}
C {lab_pin.sym} 1540 3950 0 1 {name=l246 lab=reset_b}
C {lab_pin.sym} 1540 4010 0 1 {name=l247 lab=VSSA}
C {lab_pin.sym} 1540 3980 0 1 {name=l248 lab=VSSA}
T {strong pull-down} 1590 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 3980 0 0 {name=MSINP format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.5u ng=1 m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 3980 0 0 {name=l249 lab=dec_n}
C {lab_pin.sym} 2300 3950 0 1 {name=l250 lab=VDDA}
C {lab_pin.sym} 2300 4010 0 1 {name=l251 lab=reset_b}
C {lab_pin.sym} 2300 3980 0 1 {name=l252 lab=VDDA}
T {weak pull-up keeps the threshold above the common-mode rise} 2350 3940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4180 0 0 {name=MHPNA format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4180 0 0 {name=l253 lab=set_b}
C {lab_pin.sym} 20 4150 0 1 {name=l254 lab=hold_sp}
C {lab_pin.sym} 20 4210 0 1 {name=l255 lab=VSSA}
C {lab_pin.sym} 20 4180 0 1 {name=l256 lab=VSSA}
T {series pair, even with the pull-up} 70 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 4180 0 0 {name=MHPNB format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 4180 0 0 {name=l257 lab=OUTN}
C {lab_pin.sym} 780 4150 0 1 {name=l258 lab=OUTP}
C {lab_pin.sym} 780 4210 0 1 {name=l259 lab=hold_sp}
C {lab_pin.sym} 780 4180 0 1 {name=l260 lab=VSSA}
T {series pair, even with the pull-up} 830 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 4180 0 0 {name=MHPPA format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 4180 0 0 {name=l261 lab=set_b}
C {lab_pin.sym} 1540 4150 0 1 {name=l262 lab=VDDA}
C {lab_pin.sym} 1540 4210 0 1 {name=l263 lab=OUTP}
C {lab_pin.sym} 1540 4180 0 1 {name=l264 lab=VDDA}
T {drives the output load} 1590 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 4180 0 0 {name=MHPPB format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 4180 0 0 {name=l265 lab=OUTN}
C {lab_pin.sym} 2300 4150 0 1 {name=l266 lab=VDDA}
C {lab_pin.sym} 2300 4210 0 1 {name=l267 lab=OUTP}
C {lab_pin.sym} 2300 4180 0 1 {name=l268 lab=VDDA}
T {drives the output load} 2350 4140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 4380 0 0 {name=MHNNA format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 4380 0 0 {name=l269 lab=reset_b}
C {lab_pin.sym} 20 4350 0 1 {name=l270 lab=hold_sn}
C {lab_pin.sym} 20 4410 0 1 {name=l271 lab=VSSA}
C {lab_pin.sym} 20 4380 0 1 {name=l272 lab=VSSA}
T {series pair, even with the pull-up} 70 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 4380 0 0 {name=MHNNB format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 740 4380 0 0 {name=l273 lab=OUTP}
C {lab_pin.sym} 780 4350 0 1 {name=l274 lab=OUTN}
C {lab_pin.sym} 780 4410 0 1 {name=l275 lab=hold_sn}
C {lab_pin.sym} 780 4380 0 1 {name=l276 lab=VSSA}
T {series pair, even with the pull-up} 830 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 4380 0 0 {name=MHNPA format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 4380 0 0 {name=l277 lab=reset_b}
C {lab_pin.sym} 1540 4350 0 1 {name=l278 lab=VDDA}
C {lab_pin.sym} 1540 4410 0 1 {name=l279 lab=OUTN}
C {lab_pin.sym} 1540 4380 0 1 {name=l280 lab=VDDA}
T {drives the output load} 1590 4340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 4380 0 0 {name=MHNPB format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 4380 0 0 {name=l281 lab=OUTP}
C {lab_pin.sym} 2300 4350 0 1 {name=l282 lab=VDDA}
C {lab_pin.sym} 2300 4410 0 1 {name=l283 lab=OUTN}
C {lab_pin.sym} 2300 4380 0 1 {name=l284 lab=VDDA}
T {drives the output load} 2350 4340 0 0 0.2 0.2 {}
T {Estimated wire loads} 0 4640 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cpara.sym} 0 4700 0 0 {name=CW0 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 4670 0 1 {name=l285 lab=gate_p}
C {lab_pin.sym} 0 4730 0 1 {name=l286 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 760 4700 0 0 {name=CW1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 760 4670 0 1 {name=l287 lab=gate_n}
C {lab_pin.sym} 760 4730 0 1 {name=l288 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 1520 4700 0 0 {name=CW2 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1520 4670 0 1 {name=l289 lab=pre_p}
C {lab_pin.sym} 1520 4730 0 1 {name=l290 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 2280 4700 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 2280 4670 0 1 {name=l291 lab=pre_n}
C {lab_pin.sym} 2280 4730 0 1 {name=l292 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 0 4900 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 4870 0 1 {name=l293 lab=dec_p}
C {lab_pin.sym} 0 4930 0 1 {name=l294 lab=VSSA}
C {sg13g2_pr/cap_cpara.sym} 760 4900 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 760 4870 0 1 {name=l295 lab=dec_n}
C {lab_pin.sym} 760 4930 0 1 {name=l296 lab=VSSA}

v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bootstrap switch} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=VIN}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=BUS}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=SAMPLE}
T {Clock inverters} 0 -40 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 60 0 0 {name=Mhold_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 60 0 0 {name=l1 lab=SAMPLE}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 90 0 1 {name=l3 lab=hold}
C {lab_pin.sym} 20 60 0 1 {name=l4 lab=VDDA}
T {small, so it kicks SAMPLE and hold little} 70 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=Mhold_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 60 0 0 {name=l5 lab=SAMPLE}
C {lab_pin.sym} 520 30 0 1 {name=l6 lab=hold}
C {lab_pin.sym} 520 90 0 1 {name=l7 lab=VSSA}
C {lab_pin.sym} 520 60 0 1 {name=l8 lab=VSSA}
T {small, so it kicks SAMPLE and hold little} 570 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 60 0 0 {name=Mtrack_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 60 0 0 {name=l9 lab=hold}
C {lab_pin.sym} 1020 30 0 1 {name=l10 lab=VDDA}
C {lab_pin.sym} 1020 90 0 1 {name=l11 lab=track}
C {lab_pin.sym} 1020 60 0 1 {name=l12 lab=VDDA}
T {stiff against the boost kicking track} 1070 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=Mtrack_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 220 0 0 {name=l13 lab=hold}
C {lab_pin.sym} 20 190 0 1 {name=l14 lab=track}
C {lab_pin.sym} 20 250 0 1 {name=l15 lab=VSSA}
C {lab_pin.sym} 20 220 0 1 {name=l16 lab=VSSA}
T {half the pmos width for equal edges} 70 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 220 0 0 {name=Mslow_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 220 0 0 {name=l17 lab=hold}
C {lab_pin.sym} 520 190 0 1 {name=l18 lab=VDDA}
C {lab_pin.sym} 520 250 0 1 {name=l19 lab=slow}
C {lab_pin.sym} 520 220 0 1 {name=l20 lab=VDDA}
T {returns slow to VDDA before the boost} 570 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 220 0 0 {name=Mslow_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 220 0 0 {name=l21 lab=hold}
C {lab_pin.sym} 1020 190 0 1 {name=l22 lab=slow}
C {lab_pin.sym} 1020 250 0 1 {name=l23 lab=limit}
C {lab_pin.sym} 1020 220 0 1 {name=l24 lab=VSSA}
T {small, so its gate kicks slow little} 1070 210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 380 0 0 {name=Mlimit format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.102p ad=0.102p ps=1.28u pd=1.28u l=1u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 380 0 0 {name=l25 lab=VDDA}
C {lab_pin.sym} 20 350 0 1 {name=l26 lab=limit}
C {lab_pin.sym} 20 410 0 1 {name=l27 lab=VSSA}
C {lab_pin.sym} 20 380 0 1 {name=l28 lab=VSSA}
T {L=1u stretches the gate discharge over 5 to 10 ns} 70 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 380 0 0 {name=Mlow_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 380 0 0 {name=l29 lab=slow}
C {lab_pin.sym} 520 350 0 1 {name=l30 lab=VDDA}
C {lab_pin.sym} 520 410 0 1 {name=l31 lab=low}
C {lab_pin.sym} 520 380 0 1 {name=l32 lab=VDDA}
T {stiff against the cap bottom kicking low} 570 370 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 380 0 0 {name=Mlow_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 380 0 0 {name=l33 lab=slow}
C {lab_pin.sym} 1020 350 0 1 {name=l34 lab=low}
C {lab_pin.sym} 1020 410 0 1 {name=l35 lab=VSSA}
C {lab_pin.sym} 1020 380 0 1 {name=l36 lab=VSSA}
T {half the pmos width for equal edges} 1070 370 0 0 0.2 0.2 {}
T {Switch and boost capacitor} 0 560 0 0 0.35 0.35 {}
T {Mswitch1, Mswitch2, Mfollow and Mkeep share one isolated p-well tied to bottom.
It follows VIN while tracking, which keeps R_on flat and every junction under VDDA.} 500 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 660 0 0 {name=Mswitch1 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 660 0 0 {name=l37 lab=gate}
C {lab_pin.sym} 20 630 0 1 {name=l38 lab=VIN}
C {lab_pin.sym} 20 690 0 1 {name=l39 lab=BUS}
C {lab_pin.sym} 20 660 0 1 {name=l40 lab=bottom}
T {two 5u halves give R_on under 95 ohm at ss_cold} 70 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 660 0 0 {name=Mswitch2 format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.7p ad=1.7p ps=10.68u pd=10.68u l=0.13u w=5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 660 0 0 {name=l41 lab=gate}
C {lab_pin.sym} 520 630 0 1 {name=l42 lab=VIN}
C {lab_pin.sym} 520 690 0 1 {name=l43 lab=BUS}
C {lab_pin.sym} 520 660 0 1 {name=l44 lab=bottom}
T {second half of the switch} 570 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 660 0 0 {name=Mfollow format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 660 0 0 {name=l45 lab=gate}
C {lab_pin.sym} 1020 630 0 1 {name=l46 lab=VIN}
C {lab_pin.sym} 1020 690 0 1 {name=l47 lab=bottom}
C {lab_pin.sym} 1020 660 0 1 {name=l48 lab=bottom}
T {lifts the cap bottom to VIN with the gate} 1070 650 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 820 0 0 {name=Mground format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 820 0 0 {name=l49 lab=low}
C {lab_pin.sym} 20 790 0 1 {name=l50 lab=bottom}
C {lab_pin.sym} 20 850 0 1 {name=l51 lab=VSSA}
C {lab_pin.sym} 20 820 0 1 {name=l52 lab=VSSA}
T {grounds the cap bottom within 4 ns of hold} 70 810 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 820 0 0 {name=Cboost model=cap_cmim w=14e-6 l=14e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 790 0 1 {name=l53 lab=top}
C {lab_pin.sym} 1000 850 0 1 {name=l54 lab=bottom}
T {300 fF, ten times the switch gate load} 1040 810 0 0 0.2 0.2 {}
T {Boost control} 0 1000 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1100 0 0 {name=Mcharge format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.34p ad=0.34p ps=2.68u pd=2.68u l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1100 0 0 {name=l55 lab=gate}
C {lab_pin.sym} 20 1070 0 1 {name=l56 lab=VDDA}
C {lab_pin.sym} 20 1130 0 1 {name=l57 lab=top}
C {lab_pin.sym} 20 1100 0 1 {name=l58 lab=top}
T {recharges the boost cap within 20 ns of hold} 70 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1100 0 0 {name=Mconnect format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=1.36p ad=1.36p ps=8.68u pd=8.68u l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1100 0 0 {name=l59 lab=release}
C {lab_pin.sym} 520 1070 0 1 {name=l60 lab=top}
C {lab_pin.sym} 520 1130 0 1 {name=l61 lab=gate}
C {lab_pin.sym} 520 1100 0 1 {name=l62 lab=top}
T {4u brings the gate to 90% within 0.5 ns} 570 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1100 0 0 {name=Mrelease format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 1100 0 0 {name=l63 lab=track}
C {lab_pin.sym} 1020 1070 0 1 {name=l64 lab=VDDA}
C {lab_pin.sym} 1020 1130 0 1 {name=l65 lab=release}
C {lab_pin.sym} 1020 1100 0 1 {name=l66 lab=VDDA}
T {small, only holds release high in the hold} 1070 1090 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=Mkick format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1260 0 0 {name=l67 lab=track}
C {lab_pin.sym} 20 1230 0 1 {name=l68 lab=release}
C {lab_pin.sym} 20 1290 0 1 {name=l69 lab=bottom}
C {lab_pin.sym} 20 1260 0 1 {name=l70 lab=VSSA}
T {starts the boost, small to keep track quiet} 70 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1260 0 0 {name=Mkeep format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.17p ad=0.17p ps=1.68u pd=1.68u l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1260 0 0 {name=l71 lab=gate}
C {lab_pin.sym} 520 1230 0 1 {name=l72 lab=release}
C {lab_pin.sym} 520 1290 0 1 {name=l73 lab=bottom}
C {lab_pin.sym} 520 1260 0 1 {name=l74 lab=bottom}
T {ties release to the cap bottom above 0.8 V} 570 1250 0 0 0.2 0.2 {}
T {Gate reset stack} 0 1440 0 0 0.35 0.35 {}
T {Mupper and Mlower each sit in an isolated p-well on their own source.
Mlimit lets the stack walk down slowly, so the 2.3 V gate is shared across two devices.} 500 1420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1540 0 0 {name=Mupper format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1540 0 0 {name=l75 lab=top}
C {lab_pin.sym} 20 1510 0 1 {name=l76 lab=gate}
C {lab_pin.sym} 20 1570 0 1 {name=l77 lab=stack}
C {lab_pin.sym} 20 1540 0 1 {name=l78 lab=stack}
T {stronger than Mlimit, so stack follows the gate} 70 1530 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1540 0 0 {name=Mlower format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" as=0.68p ad=0.68p ps=4.68u pd=4.68u l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1540 0 0 {name=l79 lab=VDDA}
C {lab_pin.sym} 520 1510 0 1 {name=l80 lab=stack}
C {lab_pin.sym} 520 1570 0 1 {name=l81 lab=slow}
C {lab_pin.sym} 520 1540 0 1 {name=l82 lab=slow}
T {stronger than Mlimit, so slow follows stack} 570 1530 0 0 0.2 0.2 {}

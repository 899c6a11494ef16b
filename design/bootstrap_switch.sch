v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Bootstrap switch} 0 -400 0 0 0.6 0.6 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -200 -230 0 0 {name=p3 lab=VIN}
C {iopin.sym} 600 -60 0 0 {name=p4 lab=BUS}
C {opin.sym} -200 -100 0 0 {name=p5 lab=GATE}
C {ipin.sym} -400 -240 0 0 {name=p6 lab=SAMPLE}
T {Switch, boost capacitor and wells} 0 -300 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=Mswitch1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
T {two 6u halves, about 60 ohm with the boosted gate} 70 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -200 0 0 {name=Mswitch2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.04p ad=2.04p ps=12.68u pd=12.68u}
T {second half of the switch} 270 -210 0 0 0.2 0.2 {}
N -200 -230 20 -230 {lab=VIN}
N 20 -230 220 -230 {lab=VIN}
N -20 -200 -20 -100 {lab=GATE}
N 180 -200 180 -100 {lab=GATE}
N -200 -100 -20 -100 {lab=GATE}
N -20 -100 180 -100 {lab=GATE}
N 180 -100 380 -100 {lab=GATE}
N 20 -170 20 -140 {lab=BUS}
N 20 -140 40 -140 {lab=BUS}
N 40 -140 220 -140 {lab=BUS}
N 220 -140 240 -140 {lab=BUS}
N 240 -140 420 -140 {lab=BUS}
N 420 -140 420 -60 {lab=BUS}
N 420 -60 600 -60 {lab=BUS}
N 220 -170 220 -140 {lab=BUS}
N 20 -200 40 -200 {lab=BUS}
N 40 -200 40 -140 {lab=BUS}
N 220 -200 240 -200 {lab=BUS}
N 240 -200 240 -140 {lab=BUS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -30 0 0 {name=Mfollow l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 420 0 0 1 {name=l1 lab=bottom}
C {lab_pin.sym} 420 -30 0 1 {name=l2 lab=bottom}
T {lifts the capacitor bottom to BUS while GATE is high} 470 -40 0 0 0.2 0.2 {}
N 380 -100 380 -30 {lab=GATE}
C {sg13g2_pr/cap_cmim.sym} 400 120 0 0 {name=Cboost model=cap_cmim w=26e-6 l=26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 400 90 0 1 {name=l3 lab=top}
T {1 pF, about ten times the GATE load with the bus switches} 440 110 0 0 0.2 0.2 {}
N 420 0 420 60 {lab=bottom}
N 420 60 480 60 {lab=bottom}
N 480 60 480 170 {lab=bottom}
N 480 170 400 170 {lab=bottom}
N 400 170 400 150 {lab=bottom}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -30 0 0 {name=Mbus_reset l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 780 -30 0 0 {name=l4 lab=low}
C {lab_pin.sym} 820 0 0 1 {name=l5 lab=bus_reset}
C {lab_pin.sym} 820 -30 0 1 {name=l6 lab=VSSA}
T {holds BUS at VSSA outside SAMPLE, so no bus switch or well junction turns on} 870 -40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 70 0 0 {name=Mbus_reset_hold l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.02p ad=1.02p ps=6.68u pd=6.68u}
C {lab_pin.sym} 820 40 0 1 {name=l7 lab=bus_reset}
C {lab_pin.sym} 780 70 0 0 {name=l8 lab=hold}
C {lab_pin.sym} 820 100 0 1 {name=l9 lab=VSSA}
C {lab_pin.sym} 820 70 0 1 {name=l10 lab=VSSA}
T {hold lets go of BUS before GATE rises, low takes it only after GATE has fallen} 870 60 0 0 0.2 0.2 {}
N 600 -60 820 -60 {lab=BUS}
T {Isolated p-wells, each with its junction to the isolation at VDDA and from there to the substrate} 1300 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1300 -150 0 0 {name=Dwell_bus model=isolbox l=5u w=16u spiceprefix=X}
C {lab_pin.sym} 1300 -210 0 1 {name=l11 lab=BUS}
C {lab_pin.sym} 1300 -150 0 1 {name=l12 lab=VDDA}
C {lab_pin.sym} 1300 -90 0 1 {name=l13 lab=VSSA}
T {Mswitch1 and Mswitch2} 1340 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1600 -150 0 0 {name=Dwell_bottom model=isolbox l=4u w=7u spiceprefix=X}
C {lab_pin.sym} 1600 -210 0 1 {name=l14 lab=bottom}
C {lab_pin.sym} 1600 -150 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 1600 -90 0 1 {name=l16 lab=VSSA}
T {Mfollow, Mkeep and Mupper} 1640 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/isolbox.sym} 1900 -150 0 0 {name=Dwell_slow model=isolbox l=4u w=5u spiceprefix=X}
C {lab_pin.sym} 1900 -210 0 1 {name=l17 lab=slow}
C {lab_pin.sym} 1900 -150 0 1 {name=l18 lab=VDDA}
C {lab_pin.sym} 1900 -90 0 1 {name=l19 lab=VSSA}
T {Mlower} 1940 -160 0 0 0.2 0.2 {}
T {Clock inverters} 0 300 0 0 0.35 0.35 {}
C {sg13g2_pr/cap_cmim.sym} -200 450 0 0 {name=Csample model=cap_cmim w=5.1e-6 l=5.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -200 420 0 1 {name=l88 lab=SAMPLE}
C {lab_pin.sym} -200 480 0 1 {name=l89 lab=VSSA}
T {40 fF damps the clock buffer overshoot on SAMPLE} -420 520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 400 0 0 {name=Mhold_pullup l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 20 370 0 1 {name=l20 lab=VDDA}
C {lab_pin.sym} -20 400 0 0 {name=l21 lab=SAMPLE}
C {lab_pin.sym} 20 430 0 1 {name=l22 lab=hold}
C {lab_pin.sym} 20 400 0 1 {name=l23 lab=VDDA}
T {small, so it kicks SAMPLE and hold little} 70 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=Mhold_pulldown l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 20 470 0 1 {name=l24 lab=hold}
C {lab_pin.sym} -20 500 0 0 {name=l25 lab=SAMPLE}
C {lab_pin.sym} 20 530 0 1 {name=l26 lab=VSSA}
C {lab_pin.sym} 20 500 0 1 {name=l27 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 400 0 0 {name=Mtrack_pullup l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 520 370 0 1 {name=l28 lab=VDDA}
C {lab_pin.sym} 480 400 0 0 {name=l29 lab=hold}
C {lab_pin.sym} 520 430 0 1 {name=l30 lab=track}
C {lab_pin.sym} 520 400 0 1 {name=l31 lab=VDDA}
T {stiff against the boost kicking track} 570 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=Mtrack_pulldown l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 520 470 0 1 {name=l32 lab=track}
C {lab_pin.sym} 480 500 0 0 {name=l33 lab=hold}
C {lab_pin.sym} 520 530 0 1 {name=l34 lab=VSSA}
C {lab_pin.sym} 520 500 0 1 {name=l35 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 400 0 0 {name=Mslow_pullup l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 370 0 1 {name=l36 lab=VDDA}
C {lab_pin.sym} 980 400 0 0 {name=l37 lab=hold}
C {lab_pin.sym} 1020 430 0 1 {name=l38 lab=slow}
C {lab_pin.sym} 1020 400 0 1 {name=l39 lab=VDDA}
T {returns slow to VDDA before the boost} 1070 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=Mslow_pulldown l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1020 470 0 1 {name=l40 lab=slow}
C {lab_pin.sym} 980 500 0 0 {name=l41 lab=hold}
C {lab_pin.sym} 1020 530 0 1 {name=l42 lab=limit}
C {lab_pin.sym} 1020 500 0 1 {name=l43 lab=VSSA}
T {small, so its gate kicks slow little} 1070 490 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 400 0 0 {name=Mlimit l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 1520 370 0 1 {name=l44 lab=limit}
C {lab_pin.sym} 1480 400 0 0 {name=l45 lab=VDDA}
C {lab_pin.sym} 1520 430 0 1 {name=l46 lab=VSSA}
C {lab_pin.sym} 1520 400 0 1 {name=l47 lab=VSSA}
T {W=1u L=0.5u paces the discharge, so stack and GATE follow slow down within 2 ns} 1570 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 400 0 0 {name=Mlow_pullup l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 2020 370 0 1 {name=l48 lab=VDDA}
C {lab_pin.sym} 1980 400 0 0 {name=l49 lab=slow}
C {lab_pin.sym} 2020 430 0 1 {name=l50 lab=low}
C {lab_pin.sym} 2020 400 0 1 {name=l51 lab=VDDA}
T {stiff against the capacitor bottom kicking low} 2070 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 500 0 0 {name=Mlow_pulldown l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.34p ad=0.34p ps=2.68u pd=2.68u}
C {lab_pin.sym} 2020 470 0 1 {name=l52 lab=low}
C {lab_pin.sym} 1980 500 0 0 {name=l53 lab=slow}
C {lab_pin.sym} 2020 530 0 1 {name=l54 lab=VSSA}
C {lab_pin.sym} 2020 500 0 1 {name=l55 lab=VSSA}
T {Boost control} 0 750 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 850 0 0 {name=Mground l=0.13u w=24u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=8.16p ad=8.16p ps=48.68u pd=48.68u}
C {lab_pin.sym} 20 820 0 1 {name=l56 lab=bottom}
C {lab_pin.sym} -20 850 0 0 {name=l57 lab=low}
C {lab_pin.sym} 20 880 0 1 {name=l58 lab=VSSA}
C {lab_pin.sym} 20 850 0 1 {name=l59 lab=VSSA}
T {24u holds bottom within 20 mV of VSSA while the kick charges GATE} 70 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 850 0 0 {name=Mcharge l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.68p ad=0.68p ps=4.68u pd=4.68u}
C {lab_pin.sym} 520 820 0 1 {name=l60 lab=VDDA}
C {lab_pin.sym} 480 850 0 0 {name=l61 lab=GATE}
C {lab_pin.sym} 520 880 0 1 {name=l62 lab=top}
C {lab_pin.sym} 520 850 0 1 {name=l63 lab=top}
T {recharges the boost capacitor within the hold} 570 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 850 0 0 {name=Mconnect l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=2.72p ad=2.72p ps=16.68u pd=16.68u}
C {lab_pin.sym} 1020 820 0 1 {name=l64 lab=top}
C {lab_pin.sym} 980 850 0 0 {name=l65 lab=release}
C {lab_pin.sym} 1020 880 0 1 {name=l66 lab=GATE}
C {lab_pin.sym} 1020 850 0 1 {name=l67 lab=top}
T {brings GATE to 90% within about 1 ns} 1070 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 850 0 0 {name=Mrelease l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.238p ad=0.238p ps=2.08u pd=2.08u}
C {lab_pin.sym} 1520 820 0 1 {name=l68 lab=VDDA}
C {lab_pin.sym} 1480 850 0 0 {name=l69 lab=track}
C {lab_pin.sym} 1520 880 0 1 {name=l70 lab=release}
C {lab_pin.sym} 1520 850 0 1 {name=l71 lab=VDDA}
T {strong, so Mconnect opens early in the hold and the boost capacitor keeps its charge, 0.7u so that it kicks release less as track rises} 1570 840 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1150 0 0 {name=Mkick l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.17p ad=0.17p ps=1.68u pd=1.68u}
C {lab_pin.sym} 520 1120 0 1 {name=l72 lab=release}
C {lab_pin.sym} 480 1150 0 0 {name=l73 lab=track}
C {lab_pin.sym} 520 1180 0 1 {name=l74 lab=bottom}
C {lab_pin.sym} 520 1150 0 1 {name=l75 lab=VSSA}
T {starts the boost, small to keep track quiet, L=0.3u slows the GATE charging current through Mground} 570 1140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1050 0 0 {name=Mkeep l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=0.102p ad=0.102p ps=1.28u pd=1.28u}
C {lab_pin.sym} 520 1020 0 1 {name=l76 lab=release}
C {lab_pin.sym} 480 1050 0 0 {name=l77 lab=GATE}
C {lab_pin.sym} 520 1080 0 1 {name=l78 lab=bottom}
C {lab_pin.sym} 520 1050 0 1 {name=l79 lab=bottom}
T {ties release to the capacitor bottom once GATE is up} 570 1040 0 0 0.2 0.2 {}
T {Gate reset stack} 0 1250 0 0 0.35 0.35 {}
T {Mlimit lets the stack walk down, so the boosted GATE is shared across two devices.} 500 1240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1350 0 0 {name=Mupper l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 20 1320 0 1 {name=l80 lab=GATE}
C {lab_pin.sym} -20 1350 0 0 {name=l81 lab=top}
C {lab_pin.sym} 20 1380 0 1 {name=l82 lab=stack}
C {lab_pin.sym} 20 1350 0 1 {name=l83 lab=bottom}
T {4u carries the GATE discharge with under VDDA across it} 70 1340 0 0 0.2 0.2 {}
T {Mupper sits in the well of bottom, because stack rises above VDDA while tracking.} 500 1270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1350 0 0 {name=Mlower l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X
format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd"
as=1.36p ad=1.36p ps=8.68u pd=8.68u}
C {lab_pin.sym} 520 1320 0 1 {name=l84 lab=stack}
C {lab_pin.sym} 480 1350 0 0 {name=l85 lab=VDDA}
C {lab_pin.sym} 520 1380 0 1 {name=l86 lab=slow}
C {lab_pin.sym} 520 1350 0 1 {name=l87 lab=slow}
T {4u, so stack follows slow} 570 1340 0 0 0.2 0.2 {}

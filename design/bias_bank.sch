v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Comparator bias bank} 0 -400 0 0 0.5 0.5 {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -400 -270 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -400 -240 0 0 {name=p3 lab=VREF}
C {iopin.sym} 0 0 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} -400 -210 0 0 {name=p5 lab=FAST}
C {ipin.sym} -400 -180 0 0 {name=p6 lab=RST_N}
C {opin.sym} 800 520 0 1 {name=p7 lab=VBP}
C {opin.sym} 1500 1100 0 1 {name=p8 lab=VCM}
T {Tail bias} 0 -100 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=Rgate w=0.5u l=10u model=rppd body=VSSA spiceprefix=X b=0 m=1}
T {keeps pin capacitance off VBP} 30 50 0 0 0.2 0.2 {}
N 0 0 0 70 {lab=IBIAS}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 300 0 0 {name=Mdiode_fast format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_pmos spiceprefix=X}
T {the tail unit 1u/0.5u, 80 uA tail in fast mode} 350 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 300 0 0 {name=Mdiode_slow format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=21u ng=21 m=1 as=4.14p ad=4.14p ps=30.28u pd=30.28u model=sg13_lv_pmos spiceprefix=X}
T {21 more units in slow mode, 3.6 uA tail} 650 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 450 0 0 {name=Mslow_switch format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
T {minimum length, drops under 10 mV at 1 uA} 650 400 0 0 0.2 0.2 {}
N 0 130 0 360 {lab=VBP}
N 0 360 260 360 {lab=VBP}
N 320 330 320 360 {lab=VBP}
N 320 360 260 360 {lab=VBP}
N 260 360 260 300 {lab=VBP}
N 260 300 280 300 {lab=VBP}
N 320 360 480 360 {lab=VBP}
N 480 360 480 300 {lab=VBP}
N 480 300 580 300 {lab=VBP}
N 620 480 620 520 {lab=VBP}
N 620 520 480 520 {lab=VBP}
N 480 520 480 360 {lab=VBP}
N 620 520 800 520 {lab=VBP}
N 620 330 620 420 {lab=slow_drain}
C {lab_pin.sym} 0 360 0 0 {name=l1 lab=VBP}
C {lab_pin.sym} 620 330 0 1 {name=l2 lab=slow_drain}
C {lab_pin.sym} 320 270 0 1 {name=l3 lab=VDDA}
C {lab_pin.sym} 320 300 0 1 {name=l4 lab=VDDA}
C {lab_pin.sym} 620 270 0 1 {name=l5 lab=VDDA}
C {lab_pin.sym} 620 300 0 1 {name=l6 lab=VDDA}
C {lab_pin.sym} 580 450 0 0 {name=l7 lab=FAST}
C {lab_pin.sym} 620 450 0 1 {name=l8 lab=VDDA}
T {Common level} 1000 -100 0 0 0.35 0.35 {}
T {ten equal rhigh segments put VCM at 0.3 VREF and draw 0.27 uA at res bcs} 1050 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1000 60 0 0 {name=Rdivider_0 w=0.5u l=170u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 30 0 0 {name=l9 lab=VREF}
N 1000 90 1000 150 {lab=divider_6}
C {sg13g2_pr/rhigh.sym} 1000 180 0 0 {name=Rdivider_1 w=0.5u l=170u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
N 1000 210 1000 270 {lab=divider_5}
C {sg13g2_pr/rhigh.sym} 1000 300 0 0 {name=Rdivider_2 w=0.5u l=170u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
N 1000 330 1000 390 {lab=divider_4}
C {sg13g2_pr/rhigh.sym} 1000 420 0 0 {name=Rdivider_3 w=0.5u l=170u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
N 1000 450 1000 510 {lab=divider_3}
C {sg13g2_pr/rhigh.sym} 1000 540 0 0 {name=Rdivider_4 w=0.5u l=170u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
N 1000 570 1000 630 {lab=divider_2}
C {sg13g2_pr/rhigh.sym} 1000 660 0 0 {name=Rdivider_5 w=0.5u l=170u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
N 1000 690 1000 750 {lab=divider_1}
C {sg13g2_pr/rhigh.sym} 1000 780 0 0 {name=Rdivider_6 w=0.5u l=170u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
N 1000 810 1000 870 {lab=VCM}
C {sg13g2_pr/rhigh.sym} 1000 900 0 0 {name=Rdivider_7 w=0.5u l=170u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
N 1000 930 1000 990 {lab=divider_low_2}
C {sg13g2_pr/rhigh.sym} 1000 1020 0 0 {name=Rdivider_8 w=0.5u l=170u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
N 1000 1050 1000 1110 {lab=divider_low_1}
C {sg13g2_pr/rhigh.sym} 1000 1140 0 0 {name=Rdivider_9 w=0.5u l=170u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1000 1170 0 0 {name=l10 lab=VSSA}
C {lab_pin.sym} 1000 150 0 1 {name=l11 lab=divider_6}
C {lab_pin.sym} 1000 270 0 1 {name=l12 lab=divider_5}
C {lab_pin.sym} 1000 390 0 1 {name=l13 lab=divider_4}
C {lab_pin.sym} 1000 510 0 1 {name=l14 lab=divider_3}
C {lab_pin.sym} 1000 630 0 1 {name=l15 lab=divider_2}
C {lab_pin.sym} 1000 750 0 1 {name=l16 lab=divider_1}
C {lab_pin.sym} 1000 990 0 1 {name=l17 lab=divider_low_2}
C {lab_pin.sym} 1000 1110 0 1 {name=l18 lab=divider_low_1}
N 1000 870 1500 870 {lab=VCM}
N 1500 870 1500 1100 {lab=VCM}
C {sg13g2_pr/cap_cmim.sym} 1300 1000 0 0 {name=Cdecouple_1 model=cap_cmim w=64u l=64u m=1 spiceprefix=X}
T {two plates give 12 pF, 11 pF at cap bcs} 1330 950 0 0 0.2 0.2 {}
N 1300 870 1300 970 {lab=VCM}
C {lab_pin.sym} 1300 1030 0 0 {name=l19 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1400 1000 0 0 {name=Cdecouple_2 model=cap_cmim w=64u l=64u m=1 spiceprefix=X}
N 1400 870 1400 970 {lab=VCM}
C {lab_pin.sym} 1400 1030 0 0 {name=l20 lab=VSSA}
T {Precharge during reset} 1900 -100 0 0 0.35 0.35 {}
T {runs only while RST_N is low, about 80 uA, and brings VCM within 1% in 200 ns at ss_cold} 1950 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 60 0 0 {name=Mprecharge_top format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=36u ng=8 m=1 as=8.19p ad=6.84p ps=48.64u pd=39.04u model=sg13_lv_pmos spiceprefix=X}
T {four times the first sizing, so that R_on stays a small part of each leg at every corner} 1950 10 0 0 0.2 0.2 {}
C {lab_pin.sym} 1920 30 0 1 {name=l21 lab=VREF}
C {lab_pin.sym} 1880 60 0 0 {name=l22 lab=reset_delayed_b}
C {lab_pin.sym} 1920 60 0 1 {name=l23 lab=VDDA}
C {lab_pin.sym} 1920 90 0 1 {name=l24 lab=precharge_top}
C {sg13g2_pr/rppd.sym} 1920 210 0 0 {name=Rprecharge_0 w=1u l=4.5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
T {ten equal rppd segments, 1.2 kOhm each} 1950 160 0 0 0.2 0.2 {}
N 1920 90 1920 180 {lab=precharge_top}
C {lab_pin.sym} 1920 240 0 1 {name=l25 lab=precharge_6}
C {sg13g2_pr/rppd.sym} 1920 330 0 0 {name=Rprecharge_1 w=1u l=4.5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 1920 240 1920 300 {lab=precharge_6}
C {lab_pin.sym} 1920 360 0 1 {name=l26 lab=precharge_5}
C {sg13g2_pr/rppd.sym} 1920 450 0 0 {name=Rprecharge_2 w=1u l=4.5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 1920 360 1920 420 {lab=precharge_5}
C {lab_pin.sym} 1920 480 0 1 {name=l27 lab=precharge_4}
C {sg13g2_pr/rppd.sym} 1920 570 0 0 {name=Rprecharge_3 w=1u l=4.5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 1920 480 1920 540 {lab=precharge_4}
C {lab_pin.sym} 1920 600 0 1 {name=l28 lab=precharge_3}
C {sg13g2_pr/rppd.sym} 1920 690 0 0 {name=Rprecharge_4 w=1u l=4.5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 1920 600 1920 660 {lab=precharge_3}
C {lab_pin.sym} 1920 720 0 1 {name=l29 lab=precharge_2}
C {sg13g2_pr/rppd.sym} 1920 810 0 0 {name=Rprecharge_5 w=1u l=4.5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 1920 720 1920 780 {lab=precharge_2}
C {lab_pin.sym} 1920 840 0 1 {name=l30 lab=precharge_1}
C {sg13g2_pr/rppd.sym} 1920 930 0 0 {name=Rprecharge_6 w=1u l=4.5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 1920 840 1920 900 {lab=precharge_1}
C {lab_pin.sym} 1920 960 0 1 {name=l31 lab=precharge_tap}
C {sg13g2_pr/rppd.sym} 1920 1050 0 0 {name=Rprecharge_7 w=1u l=4.5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 1920 960 1920 1020 {lab=precharge_tap}
C {lab_pin.sym} 1920 1080 0 1 {name=l32 lab=precharge_low_2}
C {sg13g2_pr/rppd.sym} 1920 1170 0 0 {name=Rprecharge_8 w=1u l=4.5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 1920 1080 1920 1140 {lab=precharge_low_2}
C {lab_pin.sym} 1920 1200 0 1 {name=l33 lab=precharge_low_1}
C {sg13g2_pr/rppd.sym} 1920 1290 0 0 {name=Rprecharge_9 w=1u l=4.5u model=rppd body=VSSA spiceprefix=X b=0 m=1}
N 1920 1200 1920 1260 {lab=precharge_low_1}
C {lab_pin.sym} 1920 1320 0 1 {name=l34 lab=precharge_bottom}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1410 0 0 {name=Mprecharge_bottom_upper format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=32u ng=16 m=1 as=6.68p ad=6.08p ps=42.68u pd=38.08u model=sg13_lv_nmos spiceprefix=X}
T {stacked, so the off leakage at ff_hot moves VCM by under 0.1%} 1950 1360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 1530 0 0 {name=Mprecharge_bottom_lower format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=32u ng=16 m=1 as=6.68p ad=6.08p ps=42.68u pd=38.08u model=sg13_lv_nmos spiceprefix=X}
N 1920 1320 1920 1380 {lab=precharge_bottom}
N 1920 1440 1920 1500 {lab=precharge_stack}
C {lab_pin.sym} 1920 1440 0 1 {name=l35 lab=precharge_stack}
C {lab_pin.sym} 1920 1560 0 1 {name=l36 lab=VSSA}
C {lab_pin.sym} 1920 1410 0 1 {name=l37 lab=VSSA}
C {lab_pin.sym} 1880 1410 0 0 {name=l38 lab=reset_delayed}
C {lab_pin.sym} 1920 1530 0 1 {name=l39 lab=VSSA}
C {lab_pin.sym} 1880 1530 0 0 {name=l40 lab=reset_delayed}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 60 0 0 {name=Mreset_bar_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.6u ng=1 m=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u model=sg13_lv_pmos spiceprefix=X}
T {minimum size inverter} 2350 10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 180 0 0 {name=Mreset_bar_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=0.3u ng=1 m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u model=sg13_lv_nmos spiceprefix=X}
N 2320 90 2320 120 {lab=reset}
N 2320 120 2320 150 {lab=reset}
N 2280 60 2280 120 {lab=RST_N}
N 2280 120 2280 180 {lab=RST_N}
C {lab_pin.sym} 2280 120 0 0 {name=l41 lab=RST_N}
C {lab_pin.sym} 2320 120 0 1 {name=l42 lab=reset}
C {lab_pin.sym} 2320 30 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 2320 60 0 1 {name=l44 lab=VDDA}
C {lab_pin.sym} 2320 210 0 1 {name=l45 lab=VSSA}
C {lab_pin.sym} 2320 180 0 1 {name=l46 lab=VSSA}
T {L = 0.5u, so the tap is open before the divider releases} 2350 250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 300 0 0 {name=Mreset_delayed_b_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 420 0 0 {name=Mreset_delayed_b_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
N 2320 330 2320 360 {lab=reset_delayed_b}
N 2320 360 2320 390 {lab=reset_delayed_b}
N 2280 300 2280 360 {lab=reset}
N 2280 360 2280 420 {lab=reset}
C {lab_pin.sym} 2280 360 0 0 {name=l48 lab=reset}
C {lab_pin.sym} 2320 360 0 1 {name=l49 lab=reset_delayed_b}
C {lab_pin.sym} 2320 270 0 1 {name=l50 lab=VDDA}
C {lab_pin.sym} 2320 300 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 2320 450 0 1 {name=l52 lab=VSSA}
C {lab_pin.sym} 2320 420 0 1 {name=l53 lab=VSSA}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 540 0 0 {name=Mreset_delayed_p format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 660 0 0 {name=Mreset_delayed_n format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=1u ng=1 m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u model=sg13_lv_nmos spiceprefix=X}
N 2320 570 2320 600 {lab=reset_delayed}
N 2320 600 2320 630 {lab=reset_delayed}
N 2280 540 2280 600 {lab=reset_delayed_b}
N 2280 600 2280 660 {lab=reset_delayed_b}
C {lab_pin.sym} 2280 600 0 0 {name=l54 lab=reset_delayed_b}
C {lab_pin.sym} 2320 600 0 1 {name=l55 lab=reset_delayed}
C {lab_pin.sym} 2320 510 0 1 {name=l56 lab=VDDA}
C {lab_pin.sym} 2320 540 0 1 {name=l57 lab=VDDA}
C {lab_pin.sym} 2320 690 0 1 {name=l58 lab=VSSA}
C {lab_pin.sym} 2320 660 0 1 {name=l59 lab=VSSA}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 960 0 0 {name=Mprecharge_tap format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=8u ng=4 m=1 as=2.12p ad=1.52p ps=14.12u pd=9.52u model=sg13_lv_nmos spiceprefix=X}
T {opens first, so the divider switches release their charge away from VCM} 2150 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 2120 930 0 1 {name=l60 lab=precharge_tap}
C {lab_pin.sym} 2080 960 0 0 {name=l61 lab=reset}
C {lab_pin.sym} 2120 960 0 1 {name=l62 lab=VSSA}
C {lab_pin.sym} 2120 990 0 1 {name=l63 lab=VCM}

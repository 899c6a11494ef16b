v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
T {Comparator bias bank} 0 -300 0 0 0.5 0.5 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=VDDA}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=VSSA}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=VREF}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=IBIAS}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=FAST}
C {opin.sym} -300 -50 0 0 {name=p6 lab=VBP}
C {opin.sym} -300 -20 0 0 {name=p7 lab=VCM}
T {Tail bias} 0 40 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RPIN w=0.5u l=10u model=rppd body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 70 0 1 {name=l1 lab=IBIAS}
C {lab_pin.sym} 0 130 0 1 {name=l2 lab=VBP}
T {keeps pin capacitance off VBP} 70 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 100 0 0 {name=MDF format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 740 100 0 0 {name=l3 lab=VBP}
C {lab_pin.sym} 780 70 0 1 {name=l4 lab=VDDA}
C {lab_pin.sym} 780 130 0 1 {name=l5 lab=VBP}
C {lab_pin.sym} 780 100 0 1 {name=l6 lab=VDDA}
T {one bias unit sets VBP in fast mode} 830 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 100 0 0 {name=MDS format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.5u w=40u ng=20 m=1 as=8.2p ad=7.6p ps=52.2u pd=47.6u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1500 100 0 0 {name=l7 lab=VBP}
C {lab_pin.sym} 1540 70 0 1 {name=l8 lab=VDDA}
C {lab_pin.sym} 1540 130 0 1 {name=l9 lab=slow_drain}
C {lab_pin.sym} 1540 100 0 1 {name=l10 lab=VDDA}
T {20 more units in slow mode give 30/21 of the bench current} 1590 60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 100 0 0 {name=MSW format="@spiceprefix@name @pinlist @model w=@w l=@l ng=@ng m=@m as=@as ad=@ad ps=@ps pd=@pd" l=0.13u w=2u ng=1 m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2260 100 0 0 {name=l11 lab=FAST}
C {lab_pin.sym} 2300 70 0 1 {name=l12 lab=slow_drain}
C {lab_pin.sym} 2300 130 0 1 {name=l13 lab=VBP}
C {lab_pin.sym} 2300 100 0 1 {name=l14 lab=VDDA}
T {minimum length, drops under 10 mV at 1 uA} 2350 60 0 0 0.2 0.2 {}
T {Common mode} 0 360 0 0 0.35 0.35 {}
C {sg13g2_pr/rhigh.sym} 0 420 0 0 {name=RD0 w=0.5u l=170u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 390 0 1 {name=l15 lab=VREF}
C {lab_pin.sym} 0 450 0 1 {name=l16 lab=div_6}
T {ten equal segments put VCM at 0.3 VREF and draw 0.27 uA at res bcs} 70 380 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 760 420 0 0 {name=RD1 w=0.5u l=170u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 390 0 1 {name=l17 lab=div_6}
C {lab_pin.sym} 760 450 0 1 {name=l18 lab=div_5}
C {sg13g2_pr/rhigh.sym} 1520 420 0 0 {name=RD2 w=0.5u l=170u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 390 0 1 {name=l19 lab=div_5}
C {lab_pin.sym} 1520 450 0 1 {name=l20 lab=div_4}
C {sg13g2_pr/rhigh.sym} 2280 420 0 0 {name=RD3 w=0.5u l=170u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 390 0 1 {name=l21 lab=div_4}
C {lab_pin.sym} 2280 450 0 1 {name=l22 lab=div_3}
C {sg13g2_pr/rhigh.sym} 0 620 0 0 {name=RD4 w=0.5u l=170u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 590 0 1 {name=l23 lab=div_3}
C {lab_pin.sym} 0 650 0 1 {name=l24 lab=div_2}
C {sg13g2_pr/rhigh.sym} 760 620 0 0 {name=RD5 w=0.5u l=170u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 590 0 1 {name=l25 lab=div_2}
C {lab_pin.sym} 760 650 0 1 {name=l26 lab=div_1}
C {sg13g2_pr/rhigh.sym} 1520 620 0 0 {name=RD6 w=0.5u l=170u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1520 590 0 1 {name=l27 lab=div_1}
C {lab_pin.sym} 1520 650 0 1 {name=l28 lab=VCM}
C {sg13g2_pr/rhigh.sym} 2280 620 0 0 {name=RD7 w=0.5u l=170u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2280 590 0 1 {name=l29 lab=VCM}
C {lab_pin.sym} 2280 650 0 1 {name=l30 lab=div_low_2}
C {sg13g2_pr/rhigh.sym} 0 820 0 0 {name=RD8 w=0.5u l=170u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 790 0 1 {name=l31 lab=div_low_2}
C {lab_pin.sym} 0 850 0 1 {name=l32 lab=div_low_1}
C {sg13g2_pr/rhigh.sym} 760 820 0 0 {name=RD9 w=0.5u l=170u model=rhigh body=VSSA spiceprefix=X b=0 m=1}
C {lab_pin.sym} 760 790 0 1 {name=l33 lab=div_low_1}
C {lab_pin.sym} 760 850 0 1 {name=l34 lab=VSSA}
C {sg13g2_pr/cap_cmim.sym} 1520 820 0 0 {name=CCM0 model=cap_cmim w=64u l=64u m=1 spiceprefix=X}
C {lab_pin.sym} 1520 790 0 1 {name=l35 lab=VCM}
C {lab_pin.sym} 1520 850 0 1 {name=l36 lab=VSSA}
T {two plates give 12 pF, 11 pF at cap bcs} 1590 780 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2280 820 0 0 {name=CCM1 model=cap_cmim w=64u l=64u m=1 spiceprefix=X}
C {lab_pin.sym} 2280 790 0 1 {name=l37 lab=VCM}
C {lab_pin.sym} 2280 850 0 1 {name=l38 lab=VSSA}

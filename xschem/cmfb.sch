v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {cmfb} 40 -1000 0 0 0.3 0.3 {}
C {devices/iopin.sym} 40 -900 0 0 {name=p1 lab=outp}
C {devices/iopin.sym} 40 -860 0 0 {name=p2 lab=outn}
C {devices/opin.sym} 40 -820 0 0 {name=p3 lab=cmc}
C {devices/ipin.sym} 60 -780 0 0 {name=p4 lab=cmref}
C {devices/ipin.sym} 60 -740 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} 60 -700 0 0 {name=p6 lab=phi1}
C {devices/ipin.sym} 60 -660 0 0 {name=p7 lab=phi1b}
C {devices/ipin.sym} 60 -620 0 0 {name=p8 lab=phi3}
C {devices/ipin.sym} 60 -580 0 0 {name=p9 lab=phi3b}
C {devices/iopin.sym} 40 -540 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} 40 -500 0 0 {name=p11 lab=vss}
C {mimcap_100f.sym} 300 -600 0 0 {name=xccp}
T {Cc: outp to cmc} 260 -690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 300 -640 0 0 {name=l1 lab=cmc}
C {devices/lab_pin.sym} 300 -560 0 0 {name=l2 lab=outp}
C {mimcap_100f.sym} 500 -600 0 0 {name=xccn}
T {Cc: outn to cmc} 460 -690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 500 -640 0 0 {name=l3 lab=cmc}
C {devices/lab_pin.sym} 500 -560 0 0 {name=l4 lab=outn}
C {mimcap_50f.sym} 700 -600 0 0 {name=xcsp}
T {Cs, side p} 660 -690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 700 -640 0 0 {name=l5 lab=csbp}
C {devices/lab_pin.sym} 700 -560 0 0 {name=l6 lab=csap}
C {mimcap_50f.sym} 900 -600 0 0 {name=xcsn}
T {Cs, side n} 860 -690 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 900 -640 0 0 {name=l7 lab=csbn}
C {devices/lab_pin.sym} 900 -560 0 0 {name=l8 lab=csan}
C {tgate_min.sym} 300 -300 0 0 {name=xs1p}
T {phi1: Cs across out and cmc} 260 -390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 240 -300 0 0 {name=l9 lab=outp}
C {devices/lab_pin.sym} 360 -300 0 1 {name=l10 lab=csap}
C {devices/lab_pin.sym} 280 -360 0 0 {name=l11 lab=phi1}
C {devices/lab_pin.sym} 280 -240 0 0 {name=l12 lab=phi1b}
C {devices/lab_pin.sym} 320 -360 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 320 -240 0 1 {name=l14 lab=vss}
C {tgate_min.sym} 500 -300 0 0 {name=xs2p}
C {devices/lab_pin.sym} 440 -300 0 0 {name=l15 lab=cmc}
C {devices/lab_pin.sym} 560 -300 0 1 {name=l16 lab=csbp}
C {devices/lab_pin.sym} 480 -360 0 0 {name=l17 lab=phi1}
C {devices/lab_pin.sym} 480 -240 0 0 {name=l18 lab=phi1b}
C {devices/lab_pin.sym} 520 -360 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 520 -240 0 1 {name=l20 lab=vss}
C {tgate_min.sym} 700 -300 0 0 {name=xs3p}
T {phi3: Cs to vcm and cmref} 660 -390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 640 -300 0 0 {name=l21 lab=vcm}
C {devices/lab_pin.sym} 760 -300 0 1 {name=l22 lab=csap}
C {devices/lab_pin.sym} 680 -360 0 0 {name=l23 lab=phi3}
C {devices/lab_pin.sym} 680 -240 0 0 {name=l24 lab=phi3b}
C {devices/lab_pin.sym} 720 -360 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 720 -240 0 1 {name=l26 lab=vss}
C {tgate_min.sym} 900 -300 0 0 {name=xs4p}
C {devices/lab_pin.sym} 840 -300 0 0 {name=l27 lab=cmref}
C {devices/lab_pin.sym} 960 -300 0 1 {name=l28 lab=csbp}
C {devices/lab_pin.sym} 880 -360 0 0 {name=l29 lab=phi3}
C {devices/lab_pin.sym} 880 -240 0 0 {name=l30 lab=phi3b}
C {devices/lab_pin.sym} 920 -360 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 920 -240 0 1 {name=l32 lab=vss}
C {tgate_min.sym} 300 -50 0 0 {name=xs1n}
C {devices/lab_pin.sym} 240 -50 0 0 {name=l33 lab=outn}
C {devices/lab_pin.sym} 360 -50 0 1 {name=l34 lab=csan}
C {devices/lab_pin.sym} 280 -110 0 0 {name=l35 lab=phi1}
C {devices/lab_pin.sym} 280 10 0 0 {name=l36 lab=phi1b}
C {devices/lab_pin.sym} 320 -110 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 320 10 0 1 {name=l38 lab=vss}
C {tgate_min.sym} 500 -50 0 0 {name=xs2n}
C {devices/lab_pin.sym} 440 -50 0 0 {name=l39 lab=cmc}
C {devices/lab_pin.sym} 560 -50 0 1 {name=l40 lab=csbn}
C {devices/lab_pin.sym} 480 -110 0 0 {name=l41 lab=phi1}
C {devices/lab_pin.sym} 480 10 0 0 {name=l42 lab=phi1b}
C {devices/lab_pin.sym} 520 -110 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 520 10 0 1 {name=l44 lab=vss}
C {tgate_min.sym} 700 -50 0 0 {name=xs3n}
C {devices/lab_pin.sym} 640 -50 0 0 {name=l45 lab=vcm}
C {devices/lab_pin.sym} 760 -50 0 1 {name=l46 lab=csan}
C {devices/lab_pin.sym} 680 -110 0 0 {name=l47 lab=phi3}
C {devices/lab_pin.sym} 680 10 0 0 {name=l48 lab=phi3b}
C {devices/lab_pin.sym} 720 -110 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 720 10 0 1 {name=l50 lab=vss}
C {tgate_min.sym} 900 -50 0 0 {name=xs4n}
C {devices/lab_pin.sym} 840 -50 0 0 {name=l51 lab=cmref}
C {devices/lab_pin.sym} 960 -50 0 1 {name=l52 lab=csbn}
C {devices/lab_pin.sym} 880 -110 0 0 {name=l53 lab=phi3}
C {devices/lab_pin.sym} 880 10 0 0 {name=l54 lab=phi3b}
C {devices/lab_pin.sym} 920 -110 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 920 10 0 1 {name=l56 lab=vss}
T {cmfb: the switched-capacitor common-mode feedback (Johns and Martin, Analog Integrated Circuit Design, section 6.7, switched-capacitor CMFB).} 40 200 0 0 0.25 0.25 {}
T {Cc (mimcap_100f) from each output to the control net cmc, the gates of the ota's p sources; Cs (mimcap_50f, half of Cc: less load on the outputs in the sampling phase) of each side holds vcm - cmref, charged on phi3 (hold)} 40 400 0 0 0.25 0.25 {}
T {and put across output and cmc on phi1 (sampling), so the hold phase sees only Cc. At rest vout_cm - vcm = cmc - cmref: cmref is the ota's replica of the p-source gate.} 40 600 0 0 0.25 0.25 {}
T {Switches: tgate_min, the half-size dummies on the capacitor side (b). cmc is reached only through capacitors: no DC operating point (design review R3).} 40 800 0 0 0.25 0.25 {}

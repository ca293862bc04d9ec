v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {opamp} 40 -1000 0 0 0.3 0.3 {}
C {devices/ipin.sym} 60 -900 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} 60 -860 0 0 {name=p2 lab=inn}
C {devices/opin.sym} 40 -820 0 0 {name=p3 lab=outp}
C {devices/opin.sym} 40 -780 0 0 {name=p4 lab=outn}
C {devices/ipin.sym} 60 -740 0 0 {name=p5 lab=vcm}
C {devices/ipin.sym} 60 -700 0 0 {name=p6 lab=phi1}
C {devices/ipin.sym} 60 -660 0 0 {name=p7 lab=phi1b}
C {devices/ipin.sym} 60 -620 0 0 {name=p8 lab=phi3}
C {devices/ipin.sym} 60 -580 0 0 {name=p9 lab=phi3b}
C {devices/iopin.sym} 40 -540 0 0 {name=p10 lab=ibias}
C {devices/iopin.sym} 40 -500 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 40 -460 0 0 {name=p12 lab=vss}
C {ota.sym} 400 -400 0 0 {name=xota}
C {devices/lab_pin.sym} 320 -480 0 0 {name=l1 lab=inp}
C {devices/lab_pin.sym} 320 -460 0 0 {name=l2 lab=inn}
C {devices/lab_pin.sym} 480 -480 0 1 {name=l3 lab=outp}
C {devices/lab_pin.sym} 480 -460 0 1 {name=l4 lab=outn}
C {devices/lab_pin.sym} 320 -440 0 0 {name=l5 lab=cmc}
C {devices/lab_pin.sym} 480 -440 0 1 {name=l6 lab=cmref}
C {devices/lab_pin.sym} 320 -420 0 0 {name=l7 lab=vcm}
C {devices/lab_pin.sym} 480 -420 0 1 {name=l8 lab=ibias}
C {devices/lab_pin.sym} 400 -520 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 400 -280 0 0 {name=l10 lab=vss}
C {cmfb.sym} 800 -400 0 0 {name=xcmfb}
C {devices/lab_pin.sym} 880 -520 0 1 {name=l11 lab=outp}
C {devices/lab_pin.sym} 880 -500 0 1 {name=l12 lab=outn}
C {devices/lab_pin.sym} 880 -480 0 1 {name=l13 lab=cmc}
C {devices/lab_pin.sym} 720 -520 0 0 {name=l14 lab=cmref}
C {devices/lab_pin.sym} 720 -500 0 0 {name=l15 lab=vcm}
C {devices/lab_pin.sym} 720 -480 0 0 {name=l16 lab=phi1}
C {devices/lab_pin.sym} 720 -460 0 0 {name=l17 lab=phi1b}
C {devices/lab_pin.sym} 720 -440 0 0 {name=l18 lab=phi3}
C {devices/lab_pin.sym} 720 -420 0 0 {name=l19 lab=phi3b}
C {devices/lab_pin.sym} 800 -560 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 800 -240 0 0 {name=l21 lab=vss}
T {opamp: the ota with its switched-capacitor CMFB; the bias from ibias. The control net cmc joins the two cells.} 40 200 0 0 0.25 0.25 {}

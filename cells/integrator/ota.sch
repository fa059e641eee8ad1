v {xschem version=3.4.7 file_version=1.2
* ----------------------------------------------------------------------------
* ota.sch   folded-cascode OTA with switched-capacitor CMFB
* ----------------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Ports} 0 -130 0 0 0.5 0.5 {}
T {Bias} 240 -130 0 0 0.5 0.5 {}
T {Tail and input pair} 240 110 0 0 0.5 0.5 {}
T {Folding sinks and cascodes} 240 350 0 0 0.5 0.5 {}
T {Phase inverters} 240 590 0 0 0.5 0.5 {}
T {CMFB capacitors} 240 830 0 0 0.5 0.5 {}
T {CMFB switches, phase 1} 240 1070 0 0 0.5 0.5 {}
T {CMFB switches, phase 2} 240 1310 0 0 0.5 0.5 {}
N 320 -50 320 -30 {lab=ibias}
N 320 30 320 50 {lab=vss}
N 260 0 280 0 {lab=ibias}
N 320 0 400 0 {lab=vss}
N 620 -50 620 -30 {lab=pb1}
N 620 30 620 50 {lab=vss}
N 560 0 580 0 {lab=ibias}
N 620 0 700 0 {lab=vss}
N 920 -50 920 -30 {lab=vdd}
N 920 30 920 50 {lab=pb1}
N 860 0 880 0 {lab=pb1}
N 920 0 1000 0 {lab=vdd}
N 1220 -50 1220 -30 {lab=pb2}
N 1220 30 1220 50 {lab=vss}
N 1160 0 1180 0 {lab=ibias}
N 1220 0 1300 0 {lab=vss}
N 1520 -50 1520 -30 {lab=vdd}
N 1520 30 1520 50 {lab=pb2}
N 1460 0 1480 0 {lab=pb2}
N 1520 0 1600 0 {lab=vdd}
N 1820 -50 1820 -30 {lab=vdd}
N 1820 30 1820 50 {lab=nb4}
N 1760 0 1780 0 {lab=pb1}
N 1820 0 1900 0 {lab=vdd}
N 2120 -50 2120 -30 {lab=nb4}
N 2120 30 2120 50 {lab=vss}
N 2060 0 2080 0 {lab=nb4}
N 2120 0 2200 0 {lab=vss}
N 320 190 320 210 {lab=vdd}
N 320 270 320 290 {lab=tail}
N 260 240 280 240 {lab=pb1}
N 320 240 400 240 {lab=vdd}
N 620 190 620 210 {lab=tail}
N 620 270 620 290 {lab=folda}
N 560 240 580 240 {lab=inp}
N 620 240 700 240 {lab=tail}
N 920 190 920 210 {lab=tail}
N 920 270 920 290 {lab=foldb}
N 860 240 880 240 {lab=inn}
N 920 240 1000 240 {lab=tail}
N 320 430 320 450 {lab=folda}
N 320 510 320 530 {lab=vss}
N 260 480 280 480 {lab=cmfb}
N 320 480 400 480 {lab=vss}
N 620 430 620 450 {lab=foldb}
N 620 510 620 530 {lab=vss}
N 560 480 580 480 {lab=cmfb}
N 620 480 700 480 {lab=vss}
N 920 430 920 450 {lab=outn}
N 920 510 920 530 {lab=folda}
N 860 480 880 480 {lab=nb4}
N 920 480 1000 480 {lab=vss}
N 1220 430 1220 450 {lab=outp}
N 1220 510 1220 530 {lab=foldb}
N 1160 480 1180 480 {lab=nb4}
N 1220 480 1300 480 {lab=vss}
N 1520 430 1520 450 {lab=pca}
N 1520 510 1520 530 {lab=outn}
N 1460 480 1480 480 {lab=pb2}
N 1520 480 1600 480 {lab=pca}
N 1820 430 1820 450 {lab=pcb}
N 1820 510 1820 530 {lab=outp}
N 1760 480 1780 480 {lab=pb2}
N 1820 480 1900 480 {lab=pcb}
N 2120 430 2120 450 {lab=vdd}
N 2120 510 2120 530 {lab=pca}
N 2060 480 2080 480 {lab=pb1}
N 2120 480 2200 480 {lab=vdd}
N 2420 430 2420 450 {lab=vdd}
N 2420 510 2420 530 {lab=pcb}
N 2360 480 2380 480 {lab=pb1}
N 2420 480 2500 480 {lab=vdd}
N 320 670 320 690 {lab=p1b}
N 320 750 320 770 {lab=vss}
N 260 720 280 720 {lab=p1}
N 320 720 400 720 {lab=vss}
N 620 670 620 690 {lab=vdd}
N 620 750 620 770 {lab=p1b}
N 560 720 580 720 {lab=p1}
N 620 720 700 720 {lab=vdd}
N 920 670 920 690 {lab=p2b}
N 920 750 920 770 {lab=vss}
N 860 720 880 720 {lab=p2}
N 920 720 1000 720 {lab=vss}
N 1220 670 1220 690 {lab=vdd}
N 1220 750 1220 770 {lab=p2b}
N 1160 720 1180 720 {lab=p2}
N 1220 720 1300 720 {lab=vdd}
N 300 910 300 930 {lab=outp}
N 300 990 300 1010 {lab=cmfb}
N 600 910 600 930 {lab=outn}
N 600 990 600 1010 {lab=cmfb}
N 900 910 900 930 {lab=sta}
N 900 990 900 1010 {lab=sba}
N 1200 910 1200 930 {lab=stb}
N 1200 990 1200 1010 {lab=sbb}
N 320 1150 320 1170 {lab=sta}
N 320 1230 320 1250 {lab=vcmo}
N 260 1200 280 1200 {lab=p1}
N 320 1200 400 1200 {lab=vss}
N 620 1150 620 1170 {lab=vcmo}
N 620 1230 620 1250 {lab=sta}
N 560 1200 580 1200 {lab=p1b}
N 620 1200 700 1200 {lab=vdd}
N 920 1150 920 1170 {lab=sba}
N 920 1230 920 1250 {lab=ibias}
N 860 1200 880 1200 {lab=p1}
N 920 1200 1000 1200 {lab=vss}
N 1220 1150 1220 1170 {lab=ibias}
N 1220 1230 1220 1250 {lab=sba}
N 1160 1200 1180 1200 {lab=p1b}
N 1220 1200 1300 1200 {lab=vdd}
N 1520 1150 1520 1170 {lab=stb}
N 1520 1230 1520 1250 {lab=vcmo}
N 1460 1200 1480 1200 {lab=p1}
N 1520 1200 1600 1200 {lab=vss}
N 1820 1150 1820 1170 {lab=vcmo}
N 1820 1230 1820 1250 {lab=stb}
N 1760 1200 1780 1200 {lab=p1b}
N 1820 1200 1900 1200 {lab=vdd}
N 2120 1150 2120 1170 {lab=sbb}
N 2120 1230 2120 1250 {lab=ibias}
N 2060 1200 2080 1200 {lab=p1}
N 2120 1200 2200 1200 {lab=vss}
N 2420 1150 2420 1170 {lab=ibias}
N 2420 1230 2420 1250 {lab=sbb}
N 2360 1200 2380 1200 {lab=p1b}
N 2420 1200 2500 1200 {lab=vdd}
N 320 1390 320 1410 {lab=sta}
N 320 1470 320 1490 {lab=outp}
N 260 1440 280 1440 {lab=p2}
N 320 1440 400 1440 {lab=vss}
N 620 1390 620 1410 {lab=outp}
N 620 1470 620 1490 {lab=sta}
N 560 1440 580 1440 {lab=p2b}
N 620 1440 700 1440 {lab=vdd}
N 920 1390 920 1410 {lab=sba}
N 920 1470 920 1490 {lab=cmfb}
N 860 1440 880 1440 {lab=p2}
N 920 1440 1000 1440 {lab=vss}
N 1220 1390 1220 1410 {lab=cmfb}
N 1220 1470 1220 1490 {lab=sba}
N 1160 1440 1180 1440 {lab=p2b}
N 1220 1440 1300 1440 {lab=vdd}
N 1520 1390 1520 1410 {lab=stb}
N 1520 1470 1520 1490 {lab=outn}
N 1460 1440 1480 1440 {lab=p2}
N 1520 1440 1600 1440 {lab=vss}
N 1820 1390 1820 1410 {lab=outn}
N 1820 1470 1820 1490 {lab=stb}
N 1760 1440 1780 1440 {lab=p2b}
N 1820 1440 1900 1440 {lab=vdd}
N 2120 1390 2120 1410 {lab=sbb}
N 2120 1470 2120 1490 {lab=cmfb}
N 2060 1440 2080 1440 {lab=p2}
N 2120 1440 2200 1440 {lab=vss}
N 2420 1390 2420 1410 {lab=cmfb}
N 2420 1470 2420 1490 {lab=sbb}
N 2360 1440 2380 1440 {lab=p2b}
N 2420 1440 2500 1440 {lab=vdd}
C {devices/iopin.sym} 80 -60 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 80 -30 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 40 0 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} 40 30 0 0 {name=p4 lab=inn}
C {devices/opin.sym} 80 60 0 0 {name=p5 lab=outp}
C {devices/opin.sym} 80 90 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} 40 120 0 0 {name=p7 lab=vcmo}
C {devices/ipin.sym} 40 150 0 0 {name=p8 lab=ibias}
C {devices/ipin.sym} 40 180 0 0 {name=p9 lab=p1}
C {devices/ipin.sym} 40 210 0 0 {name=p10 lab=p2}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=XNB0
W=4
L=2
nf=1
mult=2
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=XNB1
W=4
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=XPB1
W=23.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=XNB3
W=4
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 1500 0 0 0 {name=XPB2
W=1.35
L=1
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 1800 0 0 0 {name=XPB3
W=23.5
L=2
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=XNB4
W=0.75
L=2
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 300 240 0 0 {name=XPT
W=23.5
L=2
nf=1
mult=42
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 600 240 0 0 {name=XPIP
W=10
L=0.5
nf=1
mult=19
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 900 240 0 0 {name=XPIN
W=10
L=0.5
nf=1
mult=19
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 300 480 0 0 {name=XNSA
W=4
L=2
nf=1
mult=42
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=XNSB
W=4
L=2
nf=1
mult=42
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=XNCA
W=20
L=1
nf=1
mult=10
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1200 480 0 0 {name=XNCB
W=20
L=1
nf=1
mult=10
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 1500 480 0 0 {name=XPCA
W=20
L=1
nf=1
mult=16
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 1800 480 0 0 {name=XPCB
W=20
L=1
nf=1
mult=16
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 2100 480 0 0 {name=XPTA
W=23.5
L=2
nf=1
mult=21
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 2400 480 0 0 {name=XPTB
W=23.5
L=2
nf=1
mult=21
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 300 720 0 0 {name=XNI1
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 600 720 0 0 {name=XPI1
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 900 720 0 0 {name=XNI2
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 1200 720 0 0 {name=XPI2
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 960 0 0 {name=XCCA
W=5.625
L=5.625
MF=2
model=cap_mim_m3_1
spiceprefix=""
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 960 0 0 {name=XCCB
W=5.625
L=5.625
MF=2
model=cap_mim_m3_1
spiceprefix=""
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 960 0 0 {name=XCSA
W=2.74
L=2.74
MF=1
model=cap_mim_m3_1
spiceprefix=""
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 960 0 0 {name=XCSB
W=2.74
L=2.74
MF=1
model=cap_mim_m3_1
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 300 1200 0 0 {name=XS1N
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=XS1P
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 900 1200 0 0 {name=XS2N
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=XS2P
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=XS5N
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1200 0 0 {name=XS5P
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1200 0 0 {name=XS6N
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=XS6P
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 300 1440 0 0 {name=XS3N
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 600 1440 0 0 {name=XS3P
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 900 1440 0 0 {name=XS4N
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1440 0 0 {name=XS4P
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1440 0 0 {name=XS7N
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1440 0 0 {name=XS7P
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/nfet_01v8.sym} 2100 1440 0 0 {name=XS8N
W=1
L=0.15
nf=1
mult=1
model=nfet_01v8
spiceprefix=""
}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1440 0 0 {name=XS8P
W=2
L=0.15
nf=1
mult=1
model=pfet_01v8
spiceprefix=""
}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} 320 50 0 1 {name=l2 lab=vss}
C {devices/lab_pin.sym} 260 0 0 0 {name=l3 lab=ibias}
C {devices/lab_pin.sym} 400 0 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l5 lab=pb1}
C {devices/lab_pin.sym} 620 50 0 1 {name=l6 lab=vss}
C {devices/lab_pin.sym} 560 0 0 0 {name=l7 lab=ibias}
C {devices/lab_pin.sym} 700 0 0 1 {name=l8 lab=vss}
C {devices/lab_pin.sym} 920 -50 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 920 50 0 1 {name=l10 lab=pb1}
C {devices/lab_pin.sym} 860 0 0 0 {name=l11 lab=pb1}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 1220 -50 0 1 {name=l13 lab=pb2}
C {devices/lab_pin.sym} 1220 50 0 1 {name=l14 lab=vss}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l15 lab=ibias}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1520 -50 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l18 lab=pb2}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l19 lab=pb2}
C {devices/lab_pin.sym} 1600 0 0 1 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1820 -50 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 1820 50 0 1 {name=l22 lab=nb4}
C {devices/lab_pin.sym} 1760 0 0 0 {name=l23 lab=pb1}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 2120 -50 0 1 {name=l25 lab=nb4}
C {devices/lab_pin.sym} 2120 50 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 2060 0 0 0 {name=l27 lab=nb4}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l28 lab=vss}
C {devices/lab_pin.sym} 320 190 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 320 290 0 1 {name=l30 lab=tail}
C {devices/lab_pin.sym} 260 240 0 0 {name=l31 lab=pb1}
C {devices/lab_pin.sym} 400 240 0 1 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 620 190 0 1 {name=l33 lab=tail}
C {devices/lab_pin.sym} 620 290 0 1 {name=l34 lab=folda}
C {devices/lab_pin.sym} 560 240 0 0 {name=l35 lab=inp}
C {devices/lab_pin.sym} 700 240 0 1 {name=l36 lab=tail}
C {devices/lab_pin.sym} 920 190 0 1 {name=l37 lab=tail}
C {devices/lab_pin.sym} 920 290 0 1 {name=l38 lab=foldb}
C {devices/lab_pin.sym} 860 240 0 0 {name=l39 lab=inn}
C {devices/lab_pin.sym} 1000 240 0 1 {name=l40 lab=tail}
C {devices/lab_pin.sym} 320 430 0 1 {name=l41 lab=folda}
C {devices/lab_pin.sym} 320 530 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 260 480 0 0 {name=l43 lab=cmfb}
C {devices/lab_pin.sym} 400 480 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 620 430 0 1 {name=l45 lab=foldb}
C {devices/lab_pin.sym} 620 530 0 1 {name=l46 lab=vss}
C {devices/lab_pin.sym} 560 480 0 0 {name=l47 lab=cmfb}
C {devices/lab_pin.sym} 700 480 0 1 {name=l48 lab=vss}
C {devices/lab_pin.sym} 920 430 0 1 {name=l49 lab=outn}
C {devices/lab_pin.sym} 920 530 0 1 {name=l50 lab=folda}
C {devices/lab_pin.sym} 860 480 0 0 {name=l51 lab=nb4}
C {devices/lab_pin.sym} 1000 480 0 1 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1220 430 0 1 {name=l53 lab=outp}
C {devices/lab_pin.sym} 1220 530 0 1 {name=l54 lab=foldb}
C {devices/lab_pin.sym} 1160 480 0 0 {name=l55 lab=nb4}
C {devices/lab_pin.sym} 1300 480 0 1 {name=l56 lab=vss}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l57 lab=pca}
C {devices/lab_pin.sym} 1520 530 0 1 {name=l58 lab=outn}
C {devices/lab_pin.sym} 1460 480 0 0 {name=l59 lab=pb2}
C {devices/lab_pin.sym} 1600 480 0 1 {name=l60 lab=pca}
C {devices/lab_pin.sym} 1820 430 0 1 {name=l61 lab=pcb}
C {devices/lab_pin.sym} 1820 530 0 1 {name=l62 lab=outp}
C {devices/lab_pin.sym} 1760 480 0 0 {name=l63 lab=pb2}
C {devices/lab_pin.sym} 1900 480 0 1 {name=l64 lab=pcb}
C {devices/lab_pin.sym} 2120 430 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 2120 530 0 1 {name=l66 lab=pca}
C {devices/lab_pin.sym} 2060 480 0 0 {name=l67 lab=pb1}
C {devices/lab_pin.sym} 2200 480 0 1 {name=l68 lab=vdd}
C {devices/lab_pin.sym} 2420 430 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 2420 530 0 1 {name=l70 lab=pcb}
C {devices/lab_pin.sym} 2360 480 0 0 {name=l71 lab=pb1}
C {devices/lab_pin.sym} 2500 480 0 1 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 320 670 0 1 {name=l73 lab=p1b}
C {devices/lab_pin.sym} 320 770 0 1 {name=l74 lab=vss}
C {devices/lab_pin.sym} 260 720 0 0 {name=l75 lab=p1}
C {devices/lab_pin.sym} 400 720 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 620 670 0 1 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 620 770 0 1 {name=l78 lab=p1b}
C {devices/lab_pin.sym} 560 720 0 0 {name=l79 lab=p1}
C {devices/lab_pin.sym} 700 720 0 1 {name=l80 lab=vdd}
C {devices/lab_pin.sym} 920 670 0 1 {name=l81 lab=p2b}
C {devices/lab_pin.sym} 920 770 0 1 {name=l82 lab=vss}
C {devices/lab_pin.sym} 860 720 0 0 {name=l83 lab=p2}
C {devices/lab_pin.sym} 1000 720 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 1220 670 0 1 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1220 770 0 1 {name=l86 lab=p2b}
C {devices/lab_pin.sym} 1160 720 0 0 {name=l87 lab=p2}
C {devices/lab_pin.sym} 1300 720 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 300 910 0 1 {name=l89 lab=outp}
C {devices/lab_pin.sym} 300 1010 0 1 {name=l90 lab=cmfb}
C {devices/lab_pin.sym} 600 910 0 1 {name=l91 lab=outn}
C {devices/lab_pin.sym} 600 1010 0 1 {name=l92 lab=cmfb}
C {devices/lab_pin.sym} 900 910 0 1 {name=l93 lab=sta}
C {devices/lab_pin.sym} 900 1010 0 1 {name=l94 lab=sba}
C {devices/lab_pin.sym} 1200 910 0 1 {name=l95 lab=stb}
C {devices/lab_pin.sym} 1200 1010 0 1 {name=l96 lab=sbb}
C {devices/lab_pin.sym} 320 1150 0 1 {name=l97 lab=sta}
C {devices/lab_pin.sym} 320 1250 0 1 {name=l98 lab=vcmo}
C {devices/lab_pin.sym} 260 1200 0 0 {name=l99 lab=p1}
C {devices/lab_pin.sym} 400 1200 0 1 {name=l100 lab=vss}
C {devices/lab_pin.sym} 620 1150 0 1 {name=l101 lab=vcmo}
C {devices/lab_pin.sym} 620 1250 0 1 {name=l102 lab=sta}
C {devices/lab_pin.sym} 560 1200 0 0 {name=l103 lab=p1b}
C {devices/lab_pin.sym} 700 1200 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 920 1150 0 1 {name=l105 lab=sba}
C {devices/lab_pin.sym} 920 1250 0 1 {name=l106 lab=ibias}
C {devices/lab_pin.sym} 860 1200 0 0 {name=l107 lab=p1}
C {devices/lab_pin.sym} 1000 1200 0 1 {name=l108 lab=vss}
C {devices/lab_pin.sym} 1220 1150 0 1 {name=l109 lab=ibias}
C {devices/lab_pin.sym} 1220 1250 0 1 {name=l110 lab=sba}
C {devices/lab_pin.sym} 1160 1200 0 0 {name=l111 lab=p1b}
C {devices/lab_pin.sym} 1300 1200 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 1520 1150 0 1 {name=l113 lab=stb}
C {devices/lab_pin.sym} 1520 1250 0 1 {name=l114 lab=vcmo}
C {devices/lab_pin.sym} 1460 1200 0 0 {name=l115 lab=p1}
C {devices/lab_pin.sym} 1600 1200 0 1 {name=l116 lab=vss}
C {devices/lab_pin.sym} 1820 1150 0 1 {name=l117 lab=vcmo}
C {devices/lab_pin.sym} 1820 1250 0 1 {name=l118 lab=stb}
C {devices/lab_pin.sym} 1760 1200 0 0 {name=l119 lab=p1b}
C {devices/lab_pin.sym} 1900 1200 0 1 {name=l120 lab=vdd}
C {devices/lab_pin.sym} 2120 1150 0 1 {name=l121 lab=sbb}
C {devices/lab_pin.sym} 2120 1250 0 1 {name=l122 lab=ibias}
C {devices/lab_pin.sym} 2060 1200 0 0 {name=l123 lab=p1}
C {devices/lab_pin.sym} 2200 1200 0 1 {name=l124 lab=vss}
C {devices/lab_pin.sym} 2420 1150 0 1 {name=l125 lab=ibias}
C {devices/lab_pin.sym} 2420 1250 0 1 {name=l126 lab=sbb}
C {devices/lab_pin.sym} 2360 1200 0 0 {name=l127 lab=p1b}
C {devices/lab_pin.sym} 2500 1200 0 1 {name=l128 lab=vdd}
C {devices/lab_pin.sym} 320 1390 0 1 {name=l129 lab=sta}
C {devices/lab_pin.sym} 320 1490 0 1 {name=l130 lab=outp}
C {devices/lab_pin.sym} 260 1440 0 0 {name=l131 lab=p2}
C {devices/lab_pin.sym} 400 1440 0 1 {name=l132 lab=vss}
C {devices/lab_pin.sym} 620 1390 0 1 {name=l133 lab=outp}
C {devices/lab_pin.sym} 620 1490 0 1 {name=l134 lab=sta}
C {devices/lab_pin.sym} 560 1440 0 0 {name=l135 lab=p2b}
C {devices/lab_pin.sym} 700 1440 0 1 {name=l136 lab=vdd}
C {devices/lab_pin.sym} 920 1390 0 1 {name=l137 lab=sba}
C {devices/lab_pin.sym} 920 1490 0 1 {name=l138 lab=cmfb}
C {devices/lab_pin.sym} 860 1440 0 0 {name=l139 lab=p2}
C {devices/lab_pin.sym} 1000 1440 0 1 {name=l140 lab=vss}
C {devices/lab_pin.sym} 1220 1390 0 1 {name=l141 lab=cmfb}
C {devices/lab_pin.sym} 1220 1490 0 1 {name=l142 lab=sba}
C {devices/lab_pin.sym} 1160 1440 0 0 {name=l143 lab=p2b}
C {devices/lab_pin.sym} 1300 1440 0 1 {name=l144 lab=vdd}
C {devices/lab_pin.sym} 1520 1390 0 1 {name=l145 lab=stb}
C {devices/lab_pin.sym} 1520 1490 0 1 {name=l146 lab=outn}
C {devices/lab_pin.sym} 1460 1440 0 0 {name=l147 lab=p2}
C {devices/lab_pin.sym} 1600 1440 0 1 {name=l148 lab=vss}
C {devices/lab_pin.sym} 1820 1390 0 1 {name=l149 lab=outn}
C {devices/lab_pin.sym} 1820 1490 0 1 {name=l150 lab=stb}
C {devices/lab_pin.sym} 1760 1440 0 0 {name=l151 lab=p2b}
C {devices/lab_pin.sym} 1900 1440 0 1 {name=l152 lab=vdd}
C {devices/lab_pin.sym} 2120 1390 0 1 {name=l153 lab=sbb}
C {devices/lab_pin.sym} 2120 1490 0 1 {name=l154 lab=cmfb}
C {devices/lab_pin.sym} 2060 1440 0 0 {name=l155 lab=p2}
C {devices/lab_pin.sym} 2200 1440 0 1 {name=l156 lab=vss}
C {devices/lab_pin.sym} 2420 1390 0 1 {name=l157 lab=cmfb}
C {devices/lab_pin.sym} 2420 1490 0 1 {name=l158 lab=sbb}
C {devices/lab_pin.sym} 2360 1440 0 0 {name=l159 lab=p2b}
C {devices/lab_pin.sym} 2500 1440 0 1 {name=l160 lab=vdd}

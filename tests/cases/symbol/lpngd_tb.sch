v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lpngd through its symbol at a trim code set by trim0_v to trim3_v} -700 -220 0 0 0.3 0.3 {}
N 100 -80 260 -80 {lab=out}
C {lpngd.sym} 0 0 0 0 {name=XDUT}
C {lab_pin.sym} -100 -80 0 0 {name=p1 lab=in}
C {lab_pin.sym} -100 -40 0 0 {name=p2 lab=out}
C {lab_pin.sym} -100 0 0 0 {name=p3 lab=en}
C {lab_pin.sym} -100 40 0 0 {name=p4 lab=trim0}
C {lab_pin.sym} -100 60 0 0 {name=p5 lab=trim1}
C {lab_pin.sym} -100 80 0 0 {name=p6 lab=trim2}
C {lab_pin.sym} -100 100 0 0 {name=p7 lab=trim3}
C {lab_pin.sym} 0 -140 0 0 {name=p8 lab=vdd}
C {gnd.sym} 0 140 0 0 {name=l1 lab=0}
C {lab_pin.sym} 260 -80 0 1 {name=p9 lab=out}
C {capa.sym} 260 -50 0 0 {name=CL value=5p}
C {gnd.sym} 260 -20 0 0 {name=l2 lab=0}
C {vsource.sym} -700 330 0 0 {name=VDD value=\{vdd\}}
C {lab_pin.sym} -700 300 0 0 {name=p10 lab=vdd}
C {gnd.sym} -700 360 0 0 {name=l3 lab=0}
C {vsource.sym} -560 330 0 0 {name=VEN value=\{vdd\}}
C {lab_pin.sym} -560 300 0 0 {name=p11 lab=en}
C {gnd.sym} -560 360 0 0 {name=l4 lab=0}
C {vsource.sym} -420 330 0 0 {name=VIN value="dc \{vdd / 2\} ac 1"}
C {lab_pin.sym} -420 300 0 0 {name=p12 lab=in}
C {gnd.sym} -420 360 0 0 {name=l5 lab=0}
C {vsource.sym} -280 330 0 0 {name=VTRIM0 value=\{trim0_v\}}
C {lab_pin.sym} -280 300 0 0 {name=p13 lab=trim0}
C {gnd.sym} -280 360 0 0 {name=l6 lab=0}
C {vsource.sym} -140 330 0 0 {name=VTRIM1 value=\{trim1_v\}}
C {lab_pin.sym} -140 300 0 0 {name=p14 lab=trim1}
C {gnd.sym} -140 360 0 0 {name=l7 lab=0}
C {vsource.sym} 0 330 0 0 {name=VTRIM2 value=\{trim2_v\}}
C {lab_pin.sym} 0 300 0 0 {name=p15 lab=trim2}
C {gnd.sym} 0 360 0 0 {name=l8 lab=0}
C {vsource.sym} 140 330 0 0 {name=VTRIM3 value=\{trim3_v\}}
C {lab_pin.sym} 140 300 0 0 {name=p16 lab=trim3}
C {gnd.sym} 140 360 0 0 {name=l9 lab=0}

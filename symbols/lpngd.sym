v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
spice_primitive=true
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 80 -120 80 120 {}
L 4 80 120 -80 120 {}
L 4 -80 120 -80 -120 {}
L 4 -100 -80 -80 -80 {}
L 4 80 -80 100 -80 {}
L 4 -100 -40 -80 -40 {}
L 4 -100 0 -80 0 {}
L 4 -100 40 -80 40 {}
L 4 -100 60 -80 60 {}
L 4 -100 80 -80 80 {}
L 4 -100 100 -80 100 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=IN dir=in}
B 5 97.5 -82.5 102.5 -77.5 {name=OUT dir=out}
B 5 -102.5 -42.5 -97.5 -37.5 {name=SENSE dir=in}
B 5 -102.5 -2.5 -97.5 2.5 {name=EN dir=in}
B 5 -102.5 37.5 -97.5 42.5 {name=TRIM0 dir=in}
B 5 -102.5 57.5 -97.5 62.5 {name=TRIM1 dir=in}
B 5 -102.5 77.5 -97.5 82.5 {name=TRIM2 dir=in}
B 5 -102.5 97.5 -97.5 102.5 {name=TRIM3 dir=in}
B 5 -2.5 -142.5 2.5 -137.5 {name=VDD dir=inout}
B 5 -2.5 137.5 2.5 142.5 {name=VSS dir=inout}
T {IN} -75 -87 0 0 0.2 0.2 {}
T {OUT} 75 -87 0 1 0.2 0.2 {}
T {SENSE} -75 -47 0 0 0.2 0.2 {}
T {EN} -75 -7 0 0 0.2 0.2 {}
T {TRIM0} -75 33 0 0 0.2 0.2 {}
T {TRIM1} -75 53 0 0 0.2 0.2 {}
T {TRIM2} -75 73 0 0 0.2 0.2 {}
T {TRIM3} -75 93 0 0 0.2 0.2 {}
T {VDD} -12 -115 0 0 0.2 0.2 {}
T {VSS} -11 103 0 0 0.2 0.2 {}
T {lpngd} 75 -40 0 1 0.3 0.3 {}
T {TRIM3 switches the
largest trim group;
a high bit connects
its group} 75 -5 0 1 0.12 0.12 {}
T {@name} 85 -135 0 0 0.2 0.2 {}

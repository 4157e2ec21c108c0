v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -120 120 -120 {}
L 4 -120 140 120 140 {}
L 4 -120 -120 -120 140 {}
L 4 120 -120 120 140 {}
B 5 -142.5 -82.5 -137.5 -77.5 {name=VDD dir=inout pinnumber=1}
L 4 -140 -80 -120 -80 {}
T {VDD} -115 -86 0 0 0.2 0.2 {}
B 5 -142.5 -42.5 -137.5 -37.5 {name=VSS dir=inout pinnumber=2}
L 4 -140 -40 -120 -40 {}
T {VSS} -115 -46 0 0 0.2 0.2 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=EN dir=in pinnumber=3}
L 4 -140 0 -120 0 {}
T {EN} -115 -6 0 0 0.2 0.2 {}
B 5 -142.5 37.5 -137.5 42.5 {name=CE_EN dir=in pinnumber=4}
L 4 -140 40 -120 40 {}
T {CE_EN} -115 34 0 0 0.2 0.2 {}
B 5 137.5 -82.5 142.5 -77.5 {name=RE dir=in pinnumber=5}
L 4 140 -80 120 -80 {}
T {RE} 115 -86 0 1 0.2 0.2 {}
B 5 137.5 -42.5 142.5 -37.5 {name=VSET dir=in pinnumber=6}
L 4 140 -40 120 -40 {}
T {VSET} 115 -46 0 1 0.2 0.2 {}
B 5 137.5 -2.5 142.5 2.5 {name=WE dir=in pinnumber=7}
L 4 140 0 120 0 {}
T {WE} 115 -6 0 1 0.2 0.2 {}
B 5 137.5 37.5 142.5 42.5 {name=VREF dir=in pinnumber=8}
L 4 140 40 120 40 {}
T {VREF} 115 34 0 1 0.2 0.2 {}
B 5 137.5 77.5 142.5 82.5 {name=OUT dir=inout pinnumber=9}
L 4 140 80 120 80 {}
T {OUT} 115 74 0 1 0.2 0.2 {}
B 5 -142.5 77.5 -137.5 82.5 {name=IB dir=inout pinnumber=10}
L 4 -140 80 -120 80 {}
T {IB} -115 74 0 0 0.2 0.2 {}
B 5 137.5 117.5 142.5 122.5 {name=WE_COMP dir=inout pinnumber=11}
L 4 140 120 120 120 {}
T {WE_COMP} 115 104 0 1 0.2 0.2 {}
T {@symname} -60 -150 0 0 0.25 0.25 {}
T {@name} -60 145 0 0 0.2 0.2 {}
